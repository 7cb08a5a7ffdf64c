flash_offsets: input offset of each flash comparator

.param vcm = {vdd/2}

* supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0

* clock, 40 MHz through 50 Ohm
Vck ckdrv 0 PULSE(0 {vddd} 5n 100p 100p 12.4n 25n)
Rck ckdrv ck 50

* Ramp each comparator's input from 64 mV below its threshold to 64 mV above, 2 mV a cycle.
* The ramp is offset by half a step, so each decision sees an input between two whole steps.
Vramp ramp 0 PWL(0 -65m 5n -65m 1605n 63m)

* comparator 0, threshold -280 mV
Ep0 sp0 0 VOL = 'vcm + (-0.28 + v(ramp))/2'
En0 sn0 0 VOL = 'vcm - (-0.28 + v(ramp))/2'
XRsp0 sp0 inp0 vssa rppd w=1u l=15.3u b=0
XRsn0 sn0 inn0 vssa rppd w=1u l=15.3u b=0
Vrp0 srp0 0 {vcm + -0.14}
Vrn0 srn0 0 {vcm - -0.14}
XRrp0 srp0 refp0 vssa rppd w=1u l=91.2u b=0
XRrn0 srn0 refn0 vssa rppd w=1u l=91.2u b=0
Xdut0 inp0 inn0 refp0 refn0 ck q0 qb0 vddd vssa comparator
Xload0 q0 vddd vssa ffinput
Cw_q0 q0 0 10f

* comparator 1, threshold -240 mV
Ep1 sp1 0 VOL = 'vcm + (-0.24 + v(ramp))/2'
En1 sn1 0 VOL = 'vcm - (-0.24 + v(ramp))/2'
XRsp1 sp1 inp1 vssa rppd w=1u l=15.3u b=0
XRsn1 sn1 inn1 vssa rppd w=1u l=15.3u b=0
Vrp1 srp1 0 {vcm + -0.12}
Vrn1 srn1 0 {vcm - -0.12}
XRrp1 srp1 refp1 vssa rppd w=1u l=89.2u b=0
XRrn1 srn1 refn1 vssa rppd w=1u l=89.2u b=0
Xdut1 inp1 inn1 refp1 refn1 ck q1 qb1 vddd vssa comparator
Xload1 q1 vddd vssa ffinput
Cw_q1 q1 0 10f

* comparator 2, threshold -200 mV
Ep2 sp2 0 VOL = 'vcm + (-0.20 + v(ramp))/2'
En2 sn2 0 VOL = 'vcm - (-0.20 + v(ramp))/2'
XRsp2 sp2 inp2 vssa rppd w=1u l=15.3u b=0
XRsn2 sn2 inn2 vssa rppd w=1u l=15.3u b=0
Vrp2 srp2 0 {vcm + -0.10}
Vrn2 srn2 0 {vcm - -0.10}
XRrp2 srp2 refp2 vssa rppd w=1u l=87.3u b=0
XRrn2 srn2 refn2 vssa rppd w=1u l=87.3u b=0
Xdut2 inp2 inn2 refp2 refn2 ck q2 qb2 vddd vssa comparator
Xload2 q2 vddd vssa ffinput
Cw_q2 q2 0 10f

* comparator 3, threshold -160 mV
Ep3 sp3 0 VOL = 'vcm + (-0.16 + v(ramp))/2'
En3 sn3 0 VOL = 'vcm - (-0.16 + v(ramp))/2'
XRsp3 sp3 inp3 vssa rppd w=1u l=15.3u b=0
XRsn3 sn3 inn3 vssa rppd w=1u l=15.3u b=0
Vrp3 srp3 0 {vcm + -0.08}
Vrn3 srn3 0 {vcm - -0.08}
XRrp3 srp3 refp3 vssa rppd w=1u l=85.4u b=0
XRrn3 srn3 refn3 vssa rppd w=1u l=85.4u b=0
Xdut3 inp3 inn3 refp3 refn3 ck q3 qb3 vddd vssa comparator
Xload3 q3 vddd vssa ffinput
Cw_q3 q3 0 10f

* comparator 4, threshold -120 mV
Ep4 sp4 0 VOL = 'vcm + (-0.12 + v(ramp))/2'
En4 sn4 0 VOL = 'vcm - (-0.12 + v(ramp))/2'
XRsp4 sp4 inp4 vssa rppd w=1u l=15.3u b=0
XRsn4 sn4 inn4 vssa rppd w=1u l=15.3u b=0
Vrp4 srp4 0 {vcm + -0.06}
Vrn4 srn4 0 {vcm - -0.06}
XRrp4 srp4 refp4 vssa rppd w=1u l=83.4u b=0
XRrn4 srn4 refn4 vssa rppd w=1u l=83.4u b=0
Xdut4 inp4 inn4 refp4 refn4 ck q4 qb4 vddd vssa comparator
Xload4 q4 vddd vssa ffinput
Cw_q4 q4 0 10f

* comparator 5, threshold -80 mV
Ep5 sp5 0 VOL = 'vcm + (-0.08 + v(ramp))/2'
En5 sn5 0 VOL = 'vcm - (-0.08 + v(ramp))/2'
XRsp5 sp5 inp5 vssa rppd w=1u l=15.3u b=0
XRsn5 sn5 inn5 vssa rppd w=1u l=15.3u b=0
Vrp5 srp5 0 {vcm + -0.04}
Vrn5 srn5 0 {vcm - -0.04}
XRrp5 srp5 refp5 vssa rppd w=1u l=81.5u b=0
XRrn5 srn5 refn5 vssa rppd w=1u l=81.5u b=0
Xdut5 inp5 inn5 refp5 refn5 ck q5 qb5 vddd vssa comparator
Xload5 q5 vddd vssa ffinput
Cw_q5 q5 0 10f

* comparator 6, threshold -40 mV
Ep6 sp6 0 VOL = 'vcm + (-0.04 + v(ramp))/2'
En6 sn6 0 VOL = 'vcm - (-0.04 + v(ramp))/2'
XRsp6 sp6 inp6 vssa rppd w=1u l=15.3u b=0
XRsn6 sn6 inn6 vssa rppd w=1u l=15.3u b=0
Vrp6 srp6 0 {vcm + -0.02}
Vrn6 srn6 0 {vcm - -0.02}
XRrp6 srp6 refp6 vssa rppd w=1u l=79.5u b=0
XRrn6 srn6 refn6 vssa rppd w=1u l=79.5u b=0
Xdut6 inp6 inn6 refp6 refn6 ck q6 qb6 vddd vssa comparator
Xload6 q6 vddd vssa ffinput
Cw_q6 q6 0 10f

* comparator 7, threshold +0 mV
Ep7 sp7 0 VOL = 'vcm + (0.00 + v(ramp))/2'
En7 sn7 0 VOL = 'vcm - (0.00 + v(ramp))/2'
XRsp7 sp7 inp7 vssa rppd w=1u l=15.3u b=0
XRsn7 sn7 inn7 vssa rppd w=1u l=15.3u b=0
Vrp7 srp7 0 {vcm + 0.00}
Vrn7 srn7 0 {vcm - 0.00}
XRrp7 srp7 refp7 vssa rppd w=1u l=77.6u b=0
XRrn7 srn7 refn7 vssa rppd w=1u l=77.6u b=0
Xdut7 inp7 inn7 refp7 refn7 ck q7 qb7 vddd vssa comparator
Xload7 q7 vddd vssa ffinput
Cw_q7 q7 0 10f

* comparator 8, threshold +40 mV
Ep8 sp8 0 VOL = 'vcm + (0.04 + v(ramp))/2'
En8 sn8 0 VOL = 'vcm - (0.04 + v(ramp))/2'
XRsp8 sp8 inp8 vssa rppd w=1u l=15.3u b=0
XRsn8 sn8 inn8 vssa rppd w=1u l=15.3u b=0
Vrp8 srp8 0 {vcm + 0.02}
Vrn8 srn8 0 {vcm - 0.02}
XRrp8 srp8 refp8 vssa rppd w=1u l=79.5u b=0
XRrn8 srn8 refn8 vssa rppd w=1u l=79.5u b=0
Xdut8 inp8 inn8 refp8 refn8 ck q8 qb8 vddd vssa comparator
Xload8 q8 vddd vssa ffinput
Cw_q8 q8 0 10f

* comparator 9, threshold +80 mV
Ep9 sp9 0 VOL = 'vcm + (0.08 + v(ramp))/2'
En9 sn9 0 VOL = 'vcm - (0.08 + v(ramp))/2'
XRsp9 sp9 inp9 vssa rppd w=1u l=15.3u b=0
XRsn9 sn9 inn9 vssa rppd w=1u l=15.3u b=0
Vrp9 srp9 0 {vcm + 0.04}
Vrn9 srn9 0 {vcm - 0.04}
XRrp9 srp9 refp9 vssa rppd w=1u l=81.5u b=0
XRrn9 srn9 refn9 vssa rppd w=1u l=81.5u b=0
Xdut9 inp9 inn9 refp9 refn9 ck q9 qb9 vddd vssa comparator
Xload9 q9 vddd vssa ffinput
Cw_q9 q9 0 10f

* comparator 10, threshold +120 mV
Ep10 sp10 0 VOL = 'vcm + (0.12 + v(ramp))/2'
En10 sn10 0 VOL = 'vcm - (0.12 + v(ramp))/2'
XRsp10 sp10 inp10 vssa rppd w=1u l=15.3u b=0
XRsn10 sn10 inn10 vssa rppd w=1u l=15.3u b=0
Vrp10 srp10 0 {vcm + 0.06}
Vrn10 srn10 0 {vcm - 0.06}
XRrp10 srp10 refp10 vssa rppd w=1u l=83.4u b=0
XRrn10 srn10 refn10 vssa rppd w=1u l=83.4u b=0
Xdut10 inp10 inn10 refp10 refn10 ck q10 qb10 vddd vssa comparator
Xload10 q10 vddd vssa ffinput
Cw_q10 q10 0 10f

* comparator 11, threshold +160 mV
Ep11 sp11 0 VOL = 'vcm + (0.16 + v(ramp))/2'
En11 sn11 0 VOL = 'vcm - (0.16 + v(ramp))/2'
XRsp11 sp11 inp11 vssa rppd w=1u l=15.3u b=0
XRsn11 sn11 inn11 vssa rppd w=1u l=15.3u b=0
Vrp11 srp11 0 {vcm + 0.08}
Vrn11 srn11 0 {vcm - 0.08}
XRrp11 srp11 refp11 vssa rppd w=1u l=85.4u b=0
XRrn11 srn11 refn11 vssa rppd w=1u l=85.4u b=0
Xdut11 inp11 inn11 refp11 refn11 ck q11 qb11 vddd vssa comparator
Xload11 q11 vddd vssa ffinput
Cw_q11 q11 0 10f

* comparator 12, threshold +200 mV
Ep12 sp12 0 VOL = 'vcm + (0.20 + v(ramp))/2'
En12 sn12 0 VOL = 'vcm - (0.20 + v(ramp))/2'
XRsp12 sp12 inp12 vssa rppd w=1u l=15.3u b=0
XRsn12 sn12 inn12 vssa rppd w=1u l=15.3u b=0
Vrp12 srp12 0 {vcm + 0.10}
Vrn12 srn12 0 {vcm - 0.10}
XRrp12 srp12 refp12 vssa rppd w=1u l=87.3u b=0
XRrn12 srn12 refn12 vssa rppd w=1u l=87.3u b=0
Xdut12 inp12 inn12 refp12 refn12 ck q12 qb12 vddd vssa comparator
Xload12 q12 vddd vssa ffinput
Cw_q12 q12 0 10f

* comparator 13, threshold +240 mV
Ep13 sp13 0 VOL = 'vcm + (0.24 + v(ramp))/2'
En13 sn13 0 VOL = 'vcm - (0.24 + v(ramp))/2'
XRsp13 sp13 inp13 vssa rppd w=1u l=15.3u b=0
XRsn13 sn13 inn13 vssa rppd w=1u l=15.3u b=0
Vrp13 srp13 0 {vcm + 0.12}
Vrn13 srn13 0 {vcm - 0.12}
XRrp13 srp13 refp13 vssa rppd w=1u l=89.2u b=0
XRrn13 srn13 refn13 vssa rppd w=1u l=89.2u b=0
Xdut13 inp13 inn13 refp13 refn13 ck q13 qb13 vddd vssa comparator
Xload13 q13 vddd vssa ffinput
Cw_q13 q13 0 10f

* comparator 14, threshold +280 mV
Ep14 sp14 0 VOL = 'vcm + (0.28 + v(ramp))/2'
En14 sn14 0 VOL = 'vcm - (0.28 + v(ramp))/2'
XRsp14 sp14 inp14 vssa rppd w=1u l=15.3u b=0
XRsn14 sn14 inn14 vssa rppd w=1u l=15.3u b=0
Vrp14 srp14 0 {vcm + 0.14}
Vrn14 srn14 0 {vcm - 0.14}
XRrp14 srp14 refp14 vssa rppd w=1u l=91.2u b=0
XRrn14 srn14 refn14 vssa rppd w=1u l=91.2u b=0
Xdut14 inp14 inn14 refp14 refn14 ck q14 qb14 vddd vssa comparator
Xload14 q14 vddd vssa ffinput
Cw_q14 q14 0 10f

.subckt ffinput d vddd vssa
XMn dn d vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp dn d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ffinput

.control
save vddd ramp ck q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
tran 0.5n 1630n
let half = v(vddd)[0]/2

* offset: the ramp at the first decision that goes high, less half a step
* A comparator that decides high over the whole ramp gets -65 mV, one that never does +65 mV,
* and clipped counts them, so the rms is then a lower bound.
let worst = 0
let sum2 = 0
let clipped = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let found = 0
  let offset = 65
  let cycle = 0
  while cycle < 64
    let tread = 5n + cycle*25n + 12n
    meas tran bit find v(q$k) at=$&tread
    if (bit > half) & (found = 0)
      let offset = -64 + 2*cycle - 1
      let found = 1
    end
    let cycle = cycle + 1
  end
  if abs(offset) > 64
    let clipped = clipped + 1
  end
  echo "offset_mv_$k = $&offset"
  let sum2 = sum2 + offset^2
  if abs(offset) > worst
    let worst = abs(offset)
  end
end
let rms = sqrt(sum2/15)
echo "clipped = $&clipped"
echo "offset_max_mv = $&worst"
echo "offset_rms_mv = $&rms"
.endc

.end
