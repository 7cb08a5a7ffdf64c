comp: StrongARM decision time at 1 mV overdrive

.param vcm = {vdd/2}
.param tap7 = 0.14

* supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vdut vdut 0 {vddd}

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
Vref0 sref0 0 {vcm}
XRrefp0 sref0 refp0 vssa rppd w=1u l=1.67u b=0
XRrefn0 sref0 refn0 vssa rppd w=1u l=1.67u b=0

* threshold +280 mV, inputs through R_S
Einp14 sinp14 0 VOL = 'vcm + tap7 + v(od)/2'
Einn14 sinn14 0 VOL = 'vcm - tap7 - v(od)/2'
XRsinp14 sinp14 inp14 vssa rppd w=1u l=15.3u b=0
XRsinn14 sinn14 inn14 vssa rppd w=1u l=15.3u b=0

* threshold +280 mV, outer taps seven segments from the centre
Vrefp14 srefp14 0 {vcm + tap7}
Vrefn14 srefn14 0 {vcm - tap7}
XRrefp14 srefp14 refp14 vssa rppd w=1u l=13.35u b=0
XRrefn14 srefn14 refn14 vssa rppd w=1u l=13.35u b=0

Vvssa vssa 0 0

* devices under test
Xdut0 inp0 inn0 refp0 refn0 ck q0 qb0 vdut vssa comparator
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
save vddd ck q0 qb0 q14 qb14 inp0 inn0 refp0 refn0 inp14 inn14 refp14 refn14 i(vdut)
tran 5p 95n

* thresholds
let half = v(vddd)[0]/2
let hi = v(vddd)[0]*0.9
let lo = v(vddd)[0]*0.1

* edges of the four decisions
meas tran tck1 when v(ck)=$&half rise=1
meas tran tck2 when v(ck)=$&half rise=2
meas tran tck3 when v(ck)=$&half rise=3
meas tran tck4 when v(ck)=$&half rise=4

* check each decision lands on the right output
let fail = 0
foreach dut 0 14
  let qa = 0
  let qc = 0
  meas tran qa find v(q$dut) at=15n
  meas tran qc find v(q$dut) at=40n
  meas tran qd find v(q$dut) at=65n
  meas tran qe find v(q$dut) at=90n
  if qa < $&hi
    let fail = fail + 1
  end
  if qc > $&lo
    let fail = fail + 1
  end
  if qd < $&hi
    let fail = fail + 1
  end
  if qe > $&lo
    let fail = fail + 1
  end
  echo "threshold $dut levels" $&qa $&qc $&qd $&qe
end

* decision times, q for +1 mV and qb for -1 mV
let worst = 0
foreach dut 0 14
  meas tran tq1 when v(q$dut)=$&half rise=1
  meas tran tqb2 when v(qb$dut)=$&half rise=1
  meas tran tq3 when v(q$dut)=$&half rise=2
  meas tran tqb4 when v(qb$dut)=$&half rise=2
  let d1 = tq1 - tck1
  let d2 = tqb2 - tck2
  let d3 = tq3 - tck3
  let d4 = tqb4 - tck4
  echo "threshold $dut decisions (ns)" $&d1 $&d2 $&d3 $&d4
  let worst = max(worst, d1)
  let worst = max(worst, d2)
  let worst = max(worst, d3)
  let worst = max(worst, d4)
end

* flag a wrong or missing decision
if fail > 0
  let worst = 1
end
let t_dec = worst*1e9
echo "t_dec_ns = $&t_dec"

* supply current of one comparator
meas tran iavg avg i(vdut) from=5n to=95n
let idd = -iavg*1e6
echo "i_comp_ua = $&idd"
.endc

.end
