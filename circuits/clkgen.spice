* Clock buffers

.subckt clkgen clk ckq ckd vddd vssa

* input stage
* 1u / 2u: a light load on the 50 Ohm clock input, equal rise and fall
XMN1 nclk clk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS for a mid-rail threshold
XMP1 nclk clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ckq driver
* 4u / 8u: 15 comparator clock switches and the wire in about 100 ps
XMN2 ckq nclk vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* twice the NMOS for equal edges
XMP2 ckq nclk vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ckd predriver
* same as the input stage, so ckd lags ckq by one stage only
XMN3 pckd nclk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS
XMP3 pckd nclk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ckd driver
* same as the ckq driver: the clock inverters of both DACs
XMN4 ckd pckd vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* twice the NMOS for equal edges
XMP4 ckd pckd vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire estimates
Cw_clk clk vssa 5f
Cw_ckq ckq vssa 50f
Cw_ckd ckd vssa 50f
.ends clkgen
