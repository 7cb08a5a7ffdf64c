* Two-stage Miller OTA with CT CMFB

* Core: bias, PMOS input pair, NMOS second stage, trimmed Miller compensation.
* cmc sets the first-stage NMOS loads; it comes from ota_cmfb.
.subckt ota_core inp inn outp outn cmc ibn t3 t2 t1 t0 vdda vssa

* bias mirror
* 2u/1u: long L so the 10 uA copies track through the corners
XMB1 ibn ibn vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMB1
XMB2 pb ibn vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u/0.5u: low overdrive so the tail keeps headroom at 1.08 V
XMB3 pb pb vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, 4 x 10 uA
XMT tail pb vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* input pair: wide for weak inversion, high gm/Id and a low gate-source drop at 0.35 V
XM1 x1 inp tail vdda sg13_lv_pmos w=24u l=0.25u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
* same as XM1
XM2 x2 inn tail vdda sg13_lv_pmos w=24u l=0.25u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* first-stage loads, 2 x the CMFB diode: long L for first-stage gain
XM3 x1 cmc vssa vssa sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* same as XM3
XM4 x2 cmc vssa vssa sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* second stage: gm2 about 1 mS puts the output pole well above the 70 MHz UGB
XM5 outp x1 vssa vssa sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* same as XM5
XM6 outn x2 vssa vssa sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* 12 x 10 uA each: the output also carries the ELD and network currents
XM7 outp pb vdda vdda sg13_lv_pmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
* same as XM7
XM8 outn pb vdda vdda sg13_lv_pmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u

* Miller compensation: rppd nulling resistor, Cc trimmed with C1 and C2
* 1 kOhm, about 1/gm2, moves the right-half-plane zero out
XRZ1 outp z1 vssa rppd w=1u l=4u b=0
* same as XRZ1
XRZ2 outn z2 vssa rppd w=1u l=4u b=0
* 0.527 pF of nominal, trimmed with C1 and C2 so that wu R1 C stays put
XCC1 z1 x1 t3 t2 t1 t0 vssa captrim cnom=0.527p
* same as XCC1
XCC2 z2 x2 t3 t2 t1 t0 vssa captrim cnom=0.527p
.ends ota_core

* Common-mode feedback: rppd sense, low-gain error amplifier, diode into the loads
* The error amplifier's gain is kept near one, so the CM loop crosses below the DM loop.
.subckt ota_cmfb outp outn vcmo cmc nb vdda vssa

* output sense, 2 x 52 kOhm; the small MIM caps bypass them above a few MHz
XRS1 outp cms vssa rppd w=0.5u l=100u b=0
* same as XRS1
XRS2 outn cms vssa rppd w=0.5u l=100u b=0
* 5u x 5u, about 40 fF: bypasses the sense resistors above a few MHz
XCS1 outp cms cap_cmim w=5u l=5u
* same as XCS1
XCS2 outn cms cap_cmim w=5u l=5u

* error pair, 20 uA tail from nb
XM11 etail nb vssa vssa sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 8u / 0.5u: weak inversion, so the tail keeps its headroom with the pair's gates at
* vdda/2 = 0.54 V at ss_cold
XM9 ed9 vcmo etail vssa sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XM9
XM10 ed10 cms etail vssa sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 4u/0.5u: diode loads keep the error amplifier's gain low
XM12 ed10 ed10 vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as XM12
XM13 ed9 ed9 vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror of the vcmo side into the load diode: output CM up, cmc down
XM14 cmc ed9 vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/1u: half of a first-stage load, so the loads carry twice the CMFB current
XM15 cmc cmc vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ota_cmfb

* The OTA as one block
.subckt ota inp inn outp outn vcmo ibn t3 t2 t1 t0 vdda vssa
Xcore inp inn outp outn cmc ibn t3 t2 t1 t0 vdda vssa ota_core
Xcmfb outp outn vcmo cmc ibn vdda vssa ota_cmfb

* wire estimates
Cw_inp inp vssa 5f
Cw_inn inn vssa 5f
Cw_outp outp vssa 10f
Cw_outn outn vssa 10f
Cw_vcmo vcmo vssa 5f
.ends ota
