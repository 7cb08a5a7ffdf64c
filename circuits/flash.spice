* Flash quantizer

.subckt flash qp qn ck ib vcmo dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 vdda vddd vssa

* ladder current mirrors
* The 40 uA is sourced at the top by a PMOS mirror and sunk at the bottom by an NMOS mirror, and
* the centre tap is tied to vcmo through 20 kOhm. Only the difference of the two mirror currents
* flows into vcmo, because vcmo comes from a divider of about 75 kOhm in bias and also sets the
* OTA's output common mode. A stiffer tie would load that divider, a looser one would let the
* ladder drift from the input common mode.
* W/L = 2/2 um: same unit as the consumer diodes in bias, 10 uA at about 0.5 V
XMib ib ib vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMib, four units sink 40 uA at the ladder bottom
XMsink1 bottom ib vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMib
XMsink2 bottom ib vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMib
XMsink3 bottom ib vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMib
XMsink4 bottom ib vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMib, feeds the PMOS diode
XMfeed pgate ib vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L = 8/2 um: keeps 10 uA in saturation with the ladder top only 0.38 V below vdda at ss_cold
XMpdiode pgate pgate vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMpdiode, four units source 40 uA at the ladder top
XMsource1 top pgate vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMpdiode
XMsource2 top pgate vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMpdiode
XMsource3 top pgate vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMpdiode
XMsource4 top pgate vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ladder, tap j at vcmo + (j - 8) * 20 mV
* w = 2 um, l = 3.615 um: 500 Ohm, wider than the minimum for matching
XRseg0 bottom tap1 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg1 tap1 tap2 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg2 tap2 tap3 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg3 tap3 tap4 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg4 tap4 tap5 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg5 tap5 tap6 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg6 tap6 tap7 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg7 tap7 tap8 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg8 tap8 tap9 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg9 tap9 tap10 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg10 tap10 tap11 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg11 tap11 tap12 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg12 tap12 tap13 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg13 tap13 tap14 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg14 tap14 tap15 vssa rppd w=2u l=3.615u b=0
* same as XRseg0
XRseg15 tap15 top vssa rppd w=2u l=3.615u b=0

* centre tie
* w = 1 um, l = 77.6 um: 20 kOhm
XRcentre tap8 vcmo vssa rppd w=1u l=77.6u b=0

* comparators, dout_k high when qp - qn > (k - 7) * 40 mV
Xcomp0 qp qn tap1 tap15 ck dout0 qbar0 vddd vssa comparator
Xcomp1 qp qn tap2 tap14 ck dout1 qbar1 vddd vssa comparator
Xcomp2 qp qn tap3 tap13 ck dout2 qbar2 vddd vssa comparator
Xcomp3 qp qn tap4 tap12 ck dout3 qbar3 vddd vssa comparator
Xcomp4 qp qn tap5 tap11 ck dout4 qbar4 vddd vssa comparator
Xcomp5 qp qn tap6 tap10 ck dout5 qbar5 vddd vssa comparator
Xcomp6 qp qn tap7 tap9 ck dout6 qbar6 vddd vssa comparator
Xcomp7 qp qn tap8 tap8 ck dout7 qbar7 vddd vssa comparator
Xcomp8 qp qn tap9 tap7 ck dout8 qbar8 vddd vssa comparator
Xcomp9 qp qn tap10 tap6 ck dout9 qbar9 vddd vssa comparator
Xcomp10 qp qn tap11 tap5 ck dout10 qbar10 vddd vssa comparator
Xcomp11 qp qn tap12 tap4 ck dout11 qbar11 vddd vssa comparator
Xcomp12 qp qn tap13 tap3 ck dout12 qbar12 vddd vssa comparator
Xcomp13 qp qn tap14 tap2 ck dout13 qbar13 vddd vssa comparator
Xcomp14 qp qn tap15 tap1 ck dout14 qbar14 vddd vssa comparator

* wire estimates
Cw_qp qp vssa 20f
Cw_qn qn vssa 20f
Cw_ck ck vssa 30f
Cw_ib ib vssa 5f
Cw_vcmo vcmo vssa 10f
Cw_dout0 dout0 vssa 5f
Cw_dout1 dout1 vssa 5f
Cw_dout2 dout2 vssa 5f
Cw_dout3 dout3 vssa 5f
Cw_dout4 dout4 vssa 5f
Cw_dout5 dout5 vssa 5f
Cw_dout6 dout6 vssa 5f
Cw_dout7 dout7 vssa 5f
Cw_dout8 dout8 vssa 5f
Cw_dout9 dout9 vssa 5f
Cw_dout10 dout10 vssa 5f
Cw_dout11 dout11 vssa 5f
Cw_dout12 dout12 vssa 5f
Cw_dout13 dout13 vssa 5f
Cw_dout14 dout14 vssa 5f

.ends flash
