* Feedback and ELD DAC

* ELD unit current
* The direct path is k0 = I_e R_S / 10 mV with R_S = 4 kOhm. It is set from the loop's measured
* first sample, l1 + k0 = 1.664 at the trimmed code (coeff transient, tt), and retuned here
* alone when the filter is refitted. The filter gives l1 = 0.58 there, so k0 is about 1.07.
* The ELD references scale with it from their 10 uA inputs.
.param eld_unit = 2.58u
.param eld_ratio = {10u/eld_unit}

.subckt dac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 ckd rst_n vgp vgn qp qn ibdac ibeld vdda vddd vssa

* feedback sink reference
* ibdac enters at the cascode gates, and XRN drops 0.1 V from there to the lower gates nf.
* XMKR and XMKP sit under cascodes on the same gate, so both hold the same drain voltage.
* The units have no cascode and rely on their degeneration instead, because their drains at
* vcmi leave no room for one.
* 2.5 kOhm: 0.1 V at 40 uA, the split that keeps XMKR and XMKRC saturated at 125 C
XRN ibdac nf vssa rppd w=4u l=38.5u b=0
* 56 fingers against the unit's 3, widened by 4 % with XRKR narrowed as much, so that
* 15 I_u (R1 + 100 Ohm) = 250 mV with R1 and R_REF at their typical values
XMKR kr nf skr vssa sg13_lv_nmos w=232.9u l=8u ng=56 as=49.25p ad=43.07p ps=262.7u pd=253.6u
* the unit's XRK over 56/3
XRKR skr vssa vssa rppd w=4u l=36.94u b=0
* 56 x 5.6u / 4u: weak inversion, so it needs little of XMKR's drain
XMKRC nf ibdac kr vssa sg13_lv_nmos w=313.6u l=4u ng=56 as=66.32p ad=58.0p ps=360.2u pd=334.32u

* feedback source reference
* same as XMKR, XRKR and XMKRC: ibdac into the PMOS diode
XMKP kp nf skp vssa sg13_lv_nmos w=232.9u l=8u ng=56 as=49.25p ad=43.07p ps=262.7u pd=253.6u
XRKP skp vssa vssa rppd w=4u l=36.94u b=0
XMKPC pf ibdac kp vssa sg13_lv_nmos w=313.6u l=4u ng=56 as=66.32p ad=58.0p ps=360.2u pd=334.32u
* the unit's XRS over 56/3
XRSR ssr vdda vssa rppd w=4u l=112.6u b=0
* a degenerated diode, 56 fingers against 3 in each unit, widened by 2.6 % with XRSR
* narrowed as much, so that source and sink currents agree
XMSR pf pf ssr ssr sg13_lv_pmos w=689.7u l=3u ng=56 as=145.8p ad=127.7p ps=735.8u pd=710.4u

* ELD sink reference
* eld_ratio times the unit's sink device, so 10 uA gives eld_unit a unit
XMKRE ibeld ibeld vssa vssa sg13_lv_nmos w={2.1u*eld_ratio} l=10u ng=10
+ as={0.222*2.1u*eld_ratio} ad={0.185*2.1u*eld_ratio} ps={1.2*2.1u*eld_ratio+4.44u} pd={2.1u*eld_ratio+3.7u}

* ELD source reference
* same as the sink reference: 10 uA into the PMOS diode
XMKPE pe ibeld vssa vssa sg13_lv_nmos w={2.1u*eld_ratio} l=10u ng=10
+ as={0.222*2.1u*eld_ratio} ad={0.185*2.1u*eld_ratio} ps={1.2*2.1u*eld_ratio+4.44u} pd={2.1u*eld_ratio+3.7u}
* eld_ratio times the unit's source device
XMSRE pe pe vdda vdda sg13_lv_pmos w={10.5u*eld_ratio} l=10u ng=10
+ as={0.222*10.5u*eld_ratio} ad={0.185*10.5u*eld_ratio} ps={1.2*10.5u*eld_ratio+4.44u} pd={10.5u*eld_ratio+3.7u}

* clock phases and reset, shared by the units
* 1u / 2u: each phase drives 15 clocked inverters and the wire across the array
XMCKNN ckn ckd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCKNP ckn ckd vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMCKNN
XMCKPN ckp ckn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMCKNP
XMCKPP ckp ckn vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrst rst_n rst vddd vssa dac_inv
Cw_ckn ckn vssa 15f
Cw_ckp ckp vssa 15f

* units, bit 1 in reset on even units and 0 on odd ones
Xu0 sel0 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu1 sel1 vddd rst ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu2 sel2 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu3 sel3 vddd rst ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu4 sel4 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu5 sel5 vddd rst ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu6 sel6 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu7 sel7 vddd rst ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu8 sel8 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu9 sel9 vddd rst ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu10 sel10 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu11 sel11 vddd rst ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu12 sel12 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu13 sel13 vddd rst ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit
Xu14 sel14 rst_n vssa ckn ckp vgp vgn qp qn pf nf pe ibeld vdda vddd vssa dac_unit

* wire estimates
Cw_sel0 sel0 vssa 3f
Cw_sel1 sel1 vssa 3f
Cw_sel2 sel2 vssa 3f
Cw_sel3 sel3 vssa 3f
Cw_sel4 sel4 vssa 3f
Cw_sel5 sel5 vssa 3f
Cw_sel6 sel6 vssa 3f
Cw_sel7 sel7 vssa 3f
Cw_sel8 sel8 vssa 3f
Cw_sel9 sel9 vssa 3f
Cw_sel10 sel10 vssa 3f
Cw_sel11 sel11 vssa 3f
Cw_sel12 sel12 vssa 3f
Cw_sel13 sel13 vssa 3f
Cw_sel14 sel14 vssa 3f
Cw_ckd ckd vssa 10f
Cw_rst_n rst_n vssa 10f
Cw_vgp vgp vssa 20f
Cw_vgn vgn vssa 20f
Cw_qp qp vssa 20f
Cw_qn qn vssa 20f
Cw_ibdac ibdac vssa 10f
Cw_ibeld ibeld vssa 10f
Cw_pf pf vssa 20f
Cw_nf nf vssa 20f

.ends dac
