* StrongARM comparator

.subckt comparator inp inn refp refn ck q qb vddd vssa

* tail
* W = 8 um: keeps the tail's drop small at the 0.54 V input common mode
XMtail tail ck vssa vssa sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* signal and reference pairs
* W L = 3.2 um^2: 2.8 mV Vt sigma each, about 5.6 mV input offset for the four devices
XMsigp dx inp tail vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* same as XMsigp: the pairs must match so that the threshold is refp - refn
XMsign dy inn tail vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* same as XMsigp
XMrefp dy refp tail vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* same as XMsigp
XMrefn dx refn tail vssa sg13_lv_nmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* cross-coupled latch
* W = 2 um: regeneration speed against the load of the SR latch
XMlatn1 outx outy dx vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMlatn1
XMlatn2 outy outx dy vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
XMpredx dx ck vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMpreox
XMpredy dy ck vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
