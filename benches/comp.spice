comp: StrongARM decision time at 1 mV overdrive

.param vcm = {vdd/2}
.param tap7 = 0.14

* supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vdut vdut 0 {vddd}
Vvssa vssa 0 0

* clock, 40 MHz through 50 Ohm
Vck ckdrv 0 PULSE(0 {vddd} 5n 100p 100p 12.4n 25n)
Rck ckdrv ck 50

* overdrive, alternating after each decision
Vod od 0 PWL(0 1m 10n 1m 10.1n -1m 35n -1m 35.1n 1m 60n 1m 60.1n -1m)

* threshold 0, inputs through R_S
Einp0 sinp0 0 VOL = 'vcm + v(od)/2'
Einn0 sinn0 0 VOL = 'vcm - v(od)/2'
XRsinp0 sinp0 inp0 vssa rppd w=1u l=15.3u b=0
XRsinn0 sinn0 inn0 vssa rppd w=1u l=15.3u b=0

* threshold 0, centre tap
* The ladder's centre is tied to vcmo through 20 kOhm, and both reference pins share that tap.
Vref0 sref0 0 {vcm}
XRref0 sref0 ref0 vssa rppd w=1u l=77.6u b=0

* threshold +280 mV, inputs through R_S
Einp14 sinp14 0 VOL = 'vcm + tap7 + v(od)/2'
Einn14 sinn14 0 VOL = 'vcm - tap7 - v(od)/2'
XRsinp14 sinp14 inp14 vssa rppd w=1u l=15.3u b=0
XRsinn14 sinn14 inn14 vssa rppd w=1u l=15.3u b=0

* threshold +280 mV, outer taps seven segments from the centre
* Each sees the 20 kOhm centre tie plus seven 500 Ohm segments, 23.5 kOhm.
Vrefp14 srefp14 0 {vcm + tap7}
Vrefn14 srefn14 0 {vcm - tap7}
XRrefp14 srefp14 refp14 vssa rppd w=1u l=91.2u b=0
XRrefn14 srefn14 refn14 vssa rppd w=1u l=91.2u b=0

* devices under test
Xdut0 inp0 inn0 ref0 ref0 ck q0 qb0 vdut vssa comparator
Xdut14 inp14 inn14 refp14 refn14 ck q14 qb14 vddd vssa comparator

* flip-flop inputs and wire on every output
Xload1 q0 vddd vssa ffinput
Xload2 q0 vddd vssa ffinput
Xload3 qb0 vddd vssa ffinput
Xload4 qb0 vddd vssa ffinput
Xload5 q14 vddd vssa ffinput
Xload6 q14 vddd vssa ffinput
Xload7 qb14 vddd vssa ffinput
Xload8 qb14 vddd vssa ffinput
Cw_q0 q0 0 10f
Cw_qb0 qb0 0 10f
Cw_q14 q14 0 10f
Cw_qb14 qb14 0 10f

.subckt ffinput d vddd vssa
XMn dn d vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp dn d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ffinput

* start both SR latches cleared
.ic v(q0)=0 v(q14)=0

.control
save vddd ck q0 qb0 q14 qb14 i(vdut)
* Cap the step at 5 ps: the decision times are read from the first sample past mid-rail.
tran 5p 95n 0 5p

* thresholds
let half = v(vddd)[0]/2
let hi = v(vddd)[0]*0.9
let lo = v(vddd)[0]*0.1

* Search each decision in its own high phase with vector masks, not meas, so that a missing
* edge gives a large time instead of a failed measure.
let worst = 0
let fail = 0
foreach dut 0 14
  let k = 0
  while k < 4
    let tstart = 1n + k*25n
    let tstop = tstart + 13n
    let window = (time ge tstart) and (time lt tstop)

    * clock edge at the pin
    let ckhigh = window and (v(ck) gt half)
    let tck = vecmin(time + 1 - ckhigh)

    * winning and losing outputs, q for +1 mV and qb for -1 mV
    if k eq 0 or k eq 2
      let winner = v(q$dut)
      let loser = v(qb$dut)
    else
      let winner = v(qb$dut)
      let loser = v(q$dut)
    end

    * winner must start low and end high, loser the reverse
    let before = window and (time lt tck - 1n)
    let after = window and (time gt tstop - 1n)
    let wstart = vecmax(winner*before)
    let wend = vecmin(winner + 10*(1 - after))
    let lend = vecmax(loser*after)
    if wstart > lo or wend < hi or lend > lo
      let fail = fail + 1
    end

    * first sample past mid-rail
    let rose = window and (time gt tck) and (winner gt half)
    let tdec = vecmin(time + 1 - rose) - tck
    if tdec > worst
      let worst = tdec
    end
    echo "threshold $dut decision $&k: $&tdec s, winner $&wstart V to $&wend V, loser $&lend V"
    let k = k + 1
  end
end

* flag a wrong or missing decision
if fail > 0
  let worst = 1
end
let t_dec = worst*1e9
echo "decision failures = $&fail"
echo "t_dec_ns = $&t_dec"

* supply current of one comparator
meas tran iavg avg i(vdut) from=5n to=95n
let idd = -iavg*1e6
echo "i_comp_ua = $&idd"
.endc

.end
