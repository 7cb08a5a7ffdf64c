* Preamplified StrongARM comparator

.subckt comparator inp inn refp refn ck q qb vddd vssa

* Offset budget from the kit's Pelgrom terms (delvto 3.9 mV um NMOS, 2.2 mV um PMOS) at tt:
*   preamplifier pairs, 8 um^2 a device: 1.4 mV Vt sigma, 2.8 mV at the input, because each
*   gate sees half the input and the two pairs average
*   StrongARM, about 5.5 mV at its own input, 1.7 mV after the preamplifier gain of 3.4
*   load resistors, 0.2 mV
* That is about 3.3 mV rms in all, against 7 mV.

* preamplifier pairs
* Each pair compares a signal pin with the reference pin that equals it at the threshold (inp with
* refp, inn with refn), so both pairs are balanced at the threshold whatever its value, and need
* no linear range beyond a few tens of mV. A pair that compared inp with inn would see the whole
* 280 mV across it at the outer thresholds and be switched off.
* The pairs run without a clock, so the gate charge never changes at a clock edge and the ladder
* taps see no kickback from them.
* W/L = 8/1 um: 8 um^2 for 1.4 mV Vt sigma, and weak inversion, which keeps the tails at 0.1 V
* at the lowest common mode (0.40 V at ss_cold). At 16/1 um the offset fell by a fifth, but each
* comparator put 35 fF on qp and qn against 18 fF, and the preamplifier's bandwidth was 45 MHz
* against 75 MHz.
XMpa1 px inp sa vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMpa1
XMpa2 py refp sa vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMpa1
XMpb1 px refn sb vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* same as XMpa1
XMpb2 py inn sb vssa sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* preamplifier tails
* Both tails are copies of one bias diode, because the pairs must carry equal currents for the
* threshold to hold when the ladder's common mode differs from that of qp and qn. Resistor tails
* gave the pair at the higher common mode twice the current of the other, which moved the
* outer thresholds by about 30 mV for 45 mV between the two common modes.
* The two tails still sit about 0.24 V apart at the outer thresholds, and in weak inversion
* their current rises by 18 % over that step at L = 2 um. At L = 6 um an outer threshold still
* moves by about 0.1 mV at tt and 0.2 mV at ss_cold for each mV between the common modes. A
* cascode would not fit above the 0.1 V left at ss_cold.
* W/L = 12/6 um a finger: weak inversion, saturated from 0.1 V at ss_cold
XMbias nb nb vssa vssa sg13_lv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=25.36u pd=25.36u
* three fingers of XMbias, 3 uA at tt
XMta sa nb vssa vssa sg13_lv_nmos w=36u l=6u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
* same as XMta
XMtb sb nb vssa vssa sg13_lv_nmos w=36u l=6u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
* w = 0.5 um, l = 1919 um: 980 kOhm, 1 uA into XMbias at tt, so that the tails follow the loads
* across the resistor corners
XRbias vddd nb vssa rppd w=0.5u l=1919u b=0

* preamplifier loads
* The gain is the load drop over 2 n kT/q, so the loads are sized for drop, not resistance.
* w = 0.5 um, l = 196 um: 100 kOhm, 0.3 V drop at tt for a gain of 3.4 and a 2.1 ns time
* constant. The resistor's own capacitance takes a third of that, so the narrowest rppd is used.
XRlx vddd px vssa rppd w=0.5u l=196u b=0
* same as XRlx
XRly vddd py vssa rppd w=0.5u l=196u b=0

* StrongARM input pair
* px falls when inp is above the threshold, so py drives the side of outx, which must fall then.
* W/L = 4/0.5 um: 2 um^2 for 2.8 mV Vt sigma. The pair is cut off in reset, so it adds little to
* the load of px and py while they settle.
XMix dx py st vssa sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* same as XMix
XMiy dy px st vssa sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* clocked tail
* W = 4 um: decides in about 0.5 ns with 3 mV at the StrongARM input
XMtail st ck vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled latch
* L = 0.25 um: 0.5 um^2 for 5.5 mV Vt sigma, and the 2 nm length spread of the kit is 0.8 %
XMlatn1 outx outy dx vssa sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMlatn1
XMlatn2 outy outx dy vssa sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L = 2/0.25 um: same area as the NMOS, pulls the winning side back to vddd
XMlatp1 outx outy vddd vddd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMlatp1
XMlatp2 outy outx vddd vddd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
Cw_px px vssa 2f
Cw_py py vssa 2f
Cw_ck ck vssa 2f
Cw_q q vssa 2f
Cw_qb qb vssa 2f

.ends comparator
