* Bias generator

* Core with the reference loop opened at fb and vr.
* Zero-current state of the constant-gm cell: pgate at vdda, ngate at vssa.
.subckt bias_core vref fb vr ibn ibdac ibeld ibflash vcmo vcmi vdda vssa

* constant-gm cell
* L = 2 um: matches MP2 fingers, gm near 1/R_GM in strong inversion
XMP1 pgate pgate vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 fingers of MP1: K = 4, so gm of MP1 is 1/R_GM
XMP2 ngate pgate sgm sgm sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* L = 4 um: holds the 1:1 split against the drain voltage difference
XMN1 pgate ngate vssa vssa sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same as MN1
XMN2 ngate ngate vssa vssa sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRGM vdda sgm vssa rppd w=1u l=70u b=0

* start-up
* W/L = 0.15/20: a pull-up of about 0.2 uA, far below the sense current
XMS1 kick vssa vdda vdda sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* quarter of MN1: sinks about 2.5 uA once the cell runs
XMS2 kick ngate vssa vssa sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W/L = 1: enough to pull pgate down against MP1 at turn-on
XMS3 pgate kick ngate vssa sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ibn output
* copy of MP1
XMP3 ibn pgate vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference amplifier
* W = 0.8 x MP1: 8 uA tail, so the pair has the gm for low thermal noise
XMA0 tail pgate vdda vdda sg13_lv_pmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
* W/L = 8 at 4 uA: weak inversion for headroom, 128 um^2 for flicker
XMA1 amid vref tail tail sg13_lv_pmos w=32u l=4u ng=4 as=8.480p ad=6.080p ps=50.12u pd=33.52u
* same as MA1
XMA2 adiode fb tail tail sg13_lv_pmos w=32u l=4u ng=4 as=8.480p ad=6.080p ps=50.12u pd=33.52u
* W/L = 1 at 4 uA: gain, and 64 um^2 for flicker
XMA3 amid adiode vssa vssa sg13_lv_nmos w=8u l=8u ng=2 as=2.720p ad=1.520p ps=17.36u pd=8.76u
* same as MA3
XMA4 adiode adiode vssa vssa sg13_lv_nmos w=8u l=8u ng=2 as=2.720p ad=1.520p ps=17.36u pd=8.76u
* 20 x 20 um, 0.6 pF: dominant pole of the loop
XCC amid vdda cap_cmim w=20u l=20u

* reference current and its copies
* 40 uA, four copies' width: the reference leg runs at four times the copy current to
* halve the relative noise of R_REF and MR0, which every DAC unit carries
XMR0 vr amid vdda vdda sg13_lv_pmos w=96u l=20u ng=8 as=21.840p ad=18.240p ps=123.64u pd=99.04u
* 10 uA copies, W/L = 1.2 over 480 um^2: W/L is the lowest that keeps amid above the
* amplifier's floor at ss_hot, and the area is for flicker
XMR1 ibdac amid vdda vdda sg13_lv_pmos w=24u l=20u ng=2 as=8.160p ad=4.560p ps=49.36u pd=24.76u
XMR2 ibeld amid vdda vdda sg13_lv_pmos w=24u l=20u ng=2 as=8.160p ad=4.560p ps=49.36u pd=24.76u
XMR3 ibflash amid vdda vdda sg13_lv_pmos w=24u l=20u ng=2 as=8.160p ad=4.560p ps=49.36u pd=24.76u
* 10 kOhm: 40 uA from VREF
XRREF vr vssa vssa rppd w=2u l=76.5u b=0

* common-mode dividers
XRCM1 vdda vcmo vssa rppd w=0.5u l=292u b=0
XRCM2 vcmo vssa vssa rppd w=0.5u l=292u b=0
* 17:7 of 300 kOhm
XRCI1 vdda vcmi vssa rppd w=0.5u l=413u b=0
XRCI2 vcmi vssa vssa rppd w=0.5u l=170u b=0

* wire estimates
Cw_vref vref vssa 10f
Cw_fb fb vssa 5f
Cw_vr vr vssa 5f
Cw_ibn ibn vssa 20f
Cw_ibdac ibdac vssa 20f
Cw_ibeld ibeld vssa 20f
Cw_ibflash ibflash vssa 20f
Cw_vcmo vcmo vssa 20f
Cw_vcmi vcmi vssa 20f
.ends

.subckt bias vref ibn ibdac ibeld ibflash vcmo vcmi vdda vssa
Xcore vref vr vr ibn ibdac ibeld ibflash vcmo vcmi vdda vssa bias_core
.ends
