* Feedback and ELD DAC

* ELD unit current
* The direct path is k0 = I_e R_S / 10 mV with R_S = 4 kOhm, so 2.875 uA gives k0 = 1.15. Set
* it from the loop filter's measured first sample (l1 + k0 = 1.664) and retune it here alone
* when the filter is refitted. The ELD references scale with it from their 10 uA inputs.
* eld_unit is 2.6 % below that, because the mirrors' drain voltages raise the real unit
* current by as much at 1.2 V (k0 = 1.15 at tt in dac_levels).
.param eld_unit = 2.80u
.param eld_ratio = {10u/eld_unit}

.subckt dac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 ckd rst_n vgp vgn qp qn ibdac ibeld vdda vddd vssa

* feedback sink reference
* ibdac enters at the cascode gates, and XRN drops 30 mV from there to the lower gates nf.
* Each reference is its unit's stack with the lower gate on the upper drain, so the reference
* and the units hold their lower devices at the same drain voltage whatever vcmi does.
* 750 Ohm: 30 mV at 40 uA, which keeps XMK near saturation at 1.08 V
XRN ibdac nf vssa rppd w=4u l=11.6u b=0
* 56 fingers of 0.715u against the unit's 3 of 0.7u: 2.0989 uA a unit from 40 uA, so that
* 15 I_u (R1 + 100 Ohm) = 250 mV with R1 and R_REF at their typical values. The reference
* runs at four times the first cut's current, which quarters its noise power at the units.
XMKR kr nf vssa vssa sg13_lv_nmos w=40.02u l=8u ng=56 as=8.464p ad=7.404p ps=69.4u pd=60.72u
* cascode, XMKR's widening on 56 of the unit's XMKC fingers
XMKRC nf ibdac kr vssa sg13_lv_nmos w=320.16u l=4u ng=56 as=67.68p ad=59.24p ps=366.76u pd=340.88u

* feedback source reference
* 56 unit fingers: 39.18 uA into the PMOS reference
XMKP kp nf vssa vssa sg13_lv_nmos w=39.2u l=8u ng=56 as=8.288p ad=7.448p ps=68.48u pd=60.48u
* 56 unit XMKC fingers
XMKPC pc ibdac kp vssa sg13_lv_nmos w=313.6u l=4u ng=56 as=66.32p ad=58.0p ps=360.2u pd=334.32u
* 3 kOhm: 0.12 V from the lower gates pf to the cascode gates pc, so XMS keeps about 0.22 V
* and XMKPC stays saturated at 125 C and 1.08 V
XRP pf pc vssa rppd w=4u l=46u b=0
* 56 fingers against 3 in each unit, as on the sink side
XMSR pr pf vdda vdda sg13_lv_pmos w=196u l=10u ng=56 as=41.44p ad=37.24p ps=247.68u pd=217.28u
* 56 unit XMSC fingers
XMSRC pf pc pr vdda sg13_lv_pmos w=448u l=4u ng=56 as=94.8p ad=82.8p ps=494.4u pd=468.8u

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
Xu0 sel0 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu1 sel1 vddd rst ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu2 sel2 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu3 sel3 vddd rst ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu4 sel4 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu5 sel5 vddd rst ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu6 sel6 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu7 sel7 vddd rst ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu8 sel8 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu9 sel9 vddd rst ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu10 sel10 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu11 sel11 vddd rst ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu12 sel12 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu13 sel13 vddd rst ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit
Xu14 sel14 rst_n vssa ckn ckp vgp vgn qp qn pf pc nf ibdac pe ibeld vdda vddd vssa dac_unit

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
Cw_pc pc vssa 20f
Cw_nf nf vssa 20f

.ends dac
