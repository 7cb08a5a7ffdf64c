* Two-stage Miller OTA with CT CMFB

* Core: bias, PMOS input pair, NMOS second stage, trimmed Miller compensation.
* cmc sets the first-stage NMOS loads; it comes from ota_cmfb. nb biases the CMFB's tail.
.subckt ota_core inp inn outp outn cmc ibn nb t3 t2 t1 t0 vdda vssa

* bias mirror
* The pair's gm tracks 1/R_GM only if every copy from MP1 to the tail is exact. MP3 (the bias
* block's ibn output) and the weakly inverted NMOS mirror both gain current with their drain
* voltage, which put the pair at 1.18 MP1 currents at tt and 1.35 at ff_cold. XMC holds ibn
* one MP1 gate voltage below vdda, as MP1's own drain, and XMB1C and XMB2C give XMB1 and XMB2
* the same drain voltage.
* MP1's size and current density, so that XMD1 sets ibn at MP1's drain voltage
XMC ibn vc nb vdda sg13_lv_pmos w=216u l=0.25u ng=12 as=44.516p ad=41.040p ps=256.95u pd=220.56u
* XMD1 and XMD2 put vc two MP1 gate voltages below vdda. XMD2 and XMC sit at the same
* source voltage, so their body effect cancels.
XMD1 vd1 vd1 vdda vdda sg13_lv_pmos w=216u l=0.25u ng=12 as=44.516p ad=41.040p ps=256.95u pd=220.56u
* same as XMD1
XMD2 vc vc vd1 vdda sg13_lv_pmos w=216u l=0.25u ng=12 as=44.516p ad=41.040p ps=256.95u pd=220.56u
* 54 kOhm, about 10 uA: a resistor rather than a mirror copy, so the branch has no
* zero-current state
XRD vc vssa vssa rppd w=0.5u l=104u b=0
* 2u/1u: long L so the 10 uA copies track through the corners
XMB1 m1 nb vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMB1
XMB2 m2 nb vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 8u/1u: weak inversion, so they need little headroom under XMC
XMB1C nb ncas m1 vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMB1C
XMB2C pb ncas m2 vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* cascode gate, one gate voltage above 0.1 to 0.3 V
* Feed it from XMD1 and not from pb. A copy of pb closed a loop through XMB2C with a
* zero-current state, and the supply ramp then took minutes at the cold corners.
* XMD1's size, about 10 uA
XMB6 ncas vd1 vdda vdda sg13_lv_pmos w=216u l=0.25u ng=12 as=44.516p ad=41.040p ps=256.95u pd=220.56u
* same as XMB1C
XMBN ncas ncas sn vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 30 kOhm
XRN sn vssa vssa rppd w=0.5u l=57u b=0

* 8u/1u: low overdrive so the tail keeps headroom at 1.08 V, and L = 1 um so that the tail
* and second-stage copies follow it over their drain voltages
XMB3 pb pb vdda vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* tail, 8 x 10 uA
XMT tail pb vdda vdda sg13_lv_pmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* input pair
* 216 um^2 a device for flicker noise. At 40 uA it runs at the current density of MP1 in
* the bias cell, with its well on its source as there, so gm tracks 1/R_GM.
XM1 x1 inp tail tail sg13_lv_pmos w=864u l=0.25u ng=48 as=158.985p ad=164.160p ps=917.67u pd=882.24u
* same as XM1
XM2 x2 inn tail tail sg13_lv_pmos w=864u l=0.25u ng=48 as=158.985p ad=164.160p ps=917.67u pd=882.24u

* first-stage loads, 2 x the CMFB diode
* 8u/2u: low gm against the pair's for noise, and a small gate load on cmc
XM3 x1 cmc vssa vssa sg13_lv_nmos w=8u l=2u ng=2 as=2.826p ad=1.520p ps=17.41u pd=8.76u
* same as XM3
XM4 x2 cmc vssa vssa sg13_lv_nmos w=8u l=2u ng=2 as=2.826p ad=1.520p ps=17.41u pd=8.76u

* second stage
* The loaded UGB is gm1/Cc scaled by gm2 against the output's load, which is the network and
* the quantizer sum, so gm2 must be far above that load and move with gm1. 160u/0.25u runs
* at 0.5 mA in moderate inversion (gm2 about 9 mS at tt), where gm2 follows the current
* from the constant-gm cell more closely than in strong inversion.
XM5 outp x1 vssa vssa sg13_lv_nmos w=160u l=0.25u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
* same as XM5
XM6 outn x2 vssa vssa sg13_lv_nmos w=160u l=0.25u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
* 48 x 10 uA each: the output also carries the ELD and network currents
XM7 outp pb vdda vdda sg13_lv_pmos w=384u l=1u ng=64 as=74.76p ad=72.96p ps=420.92u pd=408.32u
* same as XM7
XM8 outn pb vdda vdda sg13_lv_pmos w=384u l=1u ng=64 as=74.76p ad=72.96p ps=420.92u pd=408.32u

* Miller compensation: rppd nulling resistor, Cc trimmed with C1 and C2
* a quarter square, near 1/gm2: a larger resistor would leave |A| flat near gm1 Rz above gm1/Cc
XRZ1 outp z1 vssa rppd w=4u l=1u b=0
* same as XRZ1
XRZ2 outn z2 vssa rppd w=4u l=1u b=0
* 1.2 pF of nominal, trimmed with C1 and C2 so that wu R1 C stays put
XCC1 z1 x1 t3 t2 t1 t0 vssa captrim cnom=1.2p
* same as XCC1
XCC2 z2 x2 t3 t2 t1 t0 vssa captrim cnom=1.2p
.ends ota_core

* Common-mode feedback: rppd sense, low-gain error amplifier, diode into the loads
* The error amplifier's gain is kept near one, so the CM loop crosses below the DM loop.
.subckt ota_cmfb outp outn vcmo cmc nb vdda vssa

* output sense, 2 x 52 kOhm; the small MIM caps bypass them above a few MHz
XRS1 outp cms vssa rppd w=0.5u l=100u b=0
* same as XRS1
XRS2 outn cms vssa rppd w=0.5u l=100u b=0
* 12u x 12u, about 230 fF: bypasses the sense resistors above a few MHz and gives the
* common-mode loop its phase lead at the crossing
XCS1 outp cms cap_cmim w=12u l=12u
* same as XCS1
XCS2 outn cms cap_cmim w=12u l=12u

* error pair, 40 uA tail from nb
XM11 etail nb vssa vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.120p ad=1.520p ps=14.12u pd=9.52u
* 16u / 0.5u: weak inversion, so the tail keeps its headroom with the pair's gates at
* vdda/2 = 0.54 V at ss_cold
XM9 ed9 vcmo etail vssa sg13_lv_nmos w=16u l=0.5u ng=4 as=4.240p ad=3.040p ps=26.12u pd=17.52u
* same as XM9
XM10 ed10 cms etail vssa sg13_lv_nmos w=16u l=0.5u ng=4 as=4.240p ad=3.040p ps=26.12u pd=17.52u
* diode loads keep the error amplifier's gain low
XM12 ed10 ed10 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 as=2.826p ad=1.520p ps=17.41u pd=8.76u
* same as XM12
XM13 ed9 ed9 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 as=2.826p ad=1.520p ps=17.41u pd=8.76u

* mirror of the vcmo side into the load diode: output CM up, cmc down
XM14 cmc ed9 vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 as=2.826p ad=1.520p ps=17.41u pd=8.76u
* half of a first-stage load: 20 uA here sets the loads' 40 uA
XM15 cmc cmc vssa vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u
.ends ota_cmfb

* The OTA as one block
.subckt ota inp inn outp outn vcmo ibn t3 t2 t1 t0 vdda vssa
Xcore inp inn outp outn cmc ibn nb t3 t2 t1 t0 vdda vssa ota_core
Xcmfb outp outn vcmo cmc nb vdda vssa ota_cmfb

* wire estimates
Cw_inp inp vssa 5f
Cw_inn inn vssa 5f
Cw_outp outp vssa 10f
Cw_outn outn vssa 10f
Cw_vcmo vcmo vssa 5f
Cw_nb nb vssa 5f
.ends ota
