* StrongARM comparator

.subckt comparator inp inn refp refn ck q qb vddd vssa

* signal and reference pairs
* The clocked switches sit between the pairs and the latch, not in a common tail. With a tail the
* gates were bootstrapped by a tail node swinging from about 0.7 V to ground, and the kickback
* through unequal source impedances moved the +-280 mV thresholds by 5 to over 20 mV. With the
* sources grounded the channels stay formed through reset.
* W L = 3.2 um^2: 2.8 mV Vt sigma each, about 5.6 mV input offset for the four devices
XMsigp dx inp vssa vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* same as XMsigp, the pairs must match so that the threshold is refp - refn
XMsign dy inn vssa vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* same as XMsigp
XMrefp dy refp vssa vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* same as XMsigp
XMrefn dx refn vssa vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* clocked switches
* W = 4 um: in series with the pair, half its width, so the switch adds little to the discharge
XMswx sx ck dx vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* same as XMswx
XMswy sy ck dy vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* drain capacitors
* 100 fF holds the step on dx and dy to a few tens of mV when the switches close and sx and sy
* dump their charge. The step reaches the gates through Cgd, and without these capacitors the
* kickback still shifted the +280 mV threshold by more than 1 mV at ss_cold.
XCdx dx vssa cap_cmim w=8.16u l=8.16u
* same as XCdx
XCdy dy vssa cap_cmim w=8.16u l=8.16u

* cross-coupled latch
* W = 2 um: regeneration speed against the load of the SR latch
XMlatn1 outx outy sx vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMlatn1
XMlatn2 outy outx sy vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W = 2 um: pulls the winning side back to vddd fast
XMlatp1 outx outy vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMlatp1
XMlatp2 outy outx vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
* W = 1 um: resets every node well within the 12.5 ns low phase
XMpreox outx ck vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMpreox
XMpreoy outy ck vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMpreox
XMpredx sx ck vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMpreox
XMpredy sy ck vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* Two inverters a side give outx and outy the same load whatever the state of the SR
* latch. Driving the NAND gates directly made the side that flips the latch slower, a
* hysteresis of more than 1 mV.
* W = 0.5 um: light and equal load on outx and outy
XMbx1n bx1 outx vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* W = 1 um: twice the NMOS for a mid-rail threshold
XMbx1p bx1 outx vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMbx1n
XMby1n by1 outy vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same as XMbx1p
XMby1p by1 outy vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W = 1 um: drives the NAND gate
XMbx2n setb bx1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W = 2 um: matches the NMOS pull-down
XMbx2p setb bx1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMbx2n
XMby2n resetb by1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMbx2p
XMby2p resetb by1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NAND SR latch
* W = 1 um: drives two flip-flop inputs and the wire in about 100 ps
XMnq1 q setb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMnq1
XMnq2 q qb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W = 1 um: two in series, so they match the pull-up
XMnq3 q setb nq vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMnq3
XMnq4 nq qb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMnq1
XMnqb1 qb resetb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMnq1
XMnqb2 qb q vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMnq3
XMnqb3 qb resetb nqb vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMnq3
XMnqb4 nqb q vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
Cw_inp inp vssa 2f
Cw_inn inn vssa 2f
Cw_refp refp vssa 2f
Cw_refn refn vssa 2f
Cw_ck ck vssa 2f
Cw_q q vssa 2f
Cw_qb qb vssa 2f

.ends comparator
