* DAC unit cell

* inverter
.subckt dac_inv a y vdd vss
* 0.6u: about twice the NMOS for equal edges
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum logic device
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends dac_inv

* weak keeper inverter
.subckt dac_keep a y vdd vss
* 0.15u / 1u: a tenth of a transmission gate's drive, so the latch input always wins
XMP y a vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* same as XMP
XMN y a vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dac_keep

* transmission gate, on while ck is high and ckb low
.subckt dac_tg a y ck ckb vdd vss
* minimum logic device
XMN a ck y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.6u: about twice the NMOS for equal on-resistance
XMP a ckb y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends dac_tg

* and-or-invert, y = not((a and b) or c)
.subckt dac_aoi21 a b c y vdd vss
* 0.6u: the series pull-up path is two devices long
XMPA p1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same as XMPA
XMPB p1 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same as XMPA
XMPC y c p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum: the gate drives one clocked inverter
XMNA y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same as XMNA
XMNB n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same as XMNA
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends dac_aoi21

* Flip-flop and current steering
* Each latch is a transmission gate into an inverter with a weak inverter as keeper, so the
* state is static in an operating point. The reset gate sits between master and slave, so
* that rst_n sets the slave whenever it is transparent, the operating point with ckd high
* included. One flip-flop drives both the feedback cell and the ELD cell, so the two switch
* on the same edge.
.subckt dac_cell sel en force ckn ckp vgp vgn qp qn pf nf pe ne vdda vddd vssa

* master, transparent while ckd is low
Xmaster sel m ckn ckp vddd vssa dac_tg
Xmf m mf vddd vssa dac_inv
Xmkeep mf m vddd vssa dac_keep

* reset gate, x = bit
Xgate mf en force x vddd vssa dac_aoi21

* slave, transparent while ckd is high
Xslave x bit ckp ckn vddd vssa dac_tg
Xs bit s vddd vssa dac_inv
Xskeep s bit vddd vssa dac_keep

* switch drive
* bit is driven through the slave gate by the reset gate, bitn by its own inverter
Xbitn bit bitn vddd vssa dac_inv

* feedback source and steering
* 140 kOhm: 0.3 V of degeneration, which takes the source's noise current towards 4kT/R
XRS ss vdda vssa rppd w=1u l=542u b=0
* 3 x 12u / 3u: weak inversion, which keeps pf high enough for XMKPC at 1.08 V and -40 C
XMS ps pf ss ss sg13_lv_pmos w=36u l=3u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
* 1u / 0.13u, in a well tied to ps: without body effect the switch needs about 0.1 V less,
* which goes to XRS and XMS. The source has no cascode, because XMS under XRS holds its
* current within 0.3 % of the reference's from 1.08 V to 1.32 V.
XSPP vgp bit ps ps sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XSPP
XSPN vgn bitn ps ps sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback sink and steering
* 3 x 4u / 8u: moderate inversion, so it stays saturated under XRK with its drain at vcmi
XMK ns nf sk vssa sg13_lv_nmos w=12u l=8u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* 47 kOhm: 0.1 V, all that vcmi leaves at 1.08 V and 125 C
XRK sk vssa vssa rppd w=1u l=181u b=0
* 0.5u / 0.13u: a few mV of drop, small charge
XSNP vgp bit ns vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same as XSNP
XSNN vgn bitn ns vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ELD source and steering
* 3 x 3.5u / 10u; the reference in dac sets the ELD unit current
XMSE pse pe vdda vdda sg13_lv_pmos w=10.5u l=10u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u
* 1u / 0.13u: a few mV of drop, small charge
XSPPE qp bit pse vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XSPPE
XSPNE qn bitn pse vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ELD sink and steering
* 3 x 0.7u / 10u
XMKE nse ne vssa vssa sg13_lv_nmos w=2.1u l=10u ng=3 as=0.504p ad=0.504p ps=4.24u pd=4.24u
* same as XSNP
XSNPE qp bit nse vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same as XSNP
XSNNE qn bitn nse vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dac_cell

* Unit: bit = not((not sel and en) or force), taken on the rising edge of ckd. A unit that
* sets in reset gets en = rst_n and force = 0, one that clears gets en = 1 and force = rst.
.subckt dac_unit sel en force ckn ckp vgp vgn qp qn pf nf pe ne vdda vddd vssa
Xcell sel en force ckn ckp vgp vgn qp qn pf nf pe ne vdda vddd vssa dac_cell
Cw_sel sel vssa 2f
Cw_vgp vgp vssa 5f
Cw_vgn vgn vssa 5f
Cw_qp qp vssa 5f
Cw_qn qn vssa 5f
.ends dac_unit
