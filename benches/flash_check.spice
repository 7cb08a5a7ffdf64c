flash_check: thermometer code on a slow differential ramp

* supplies, flash on its own sources
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0

* clock, 40 MHz through 50 Ohm
Vck ckdrv 0 PULSE(0 {vddd} 5n 100p 100p 12.4n 25n)
Rck ckdrv ck 50

* ramp from -0.32 V to +0.32 V differential over 40 cycles
* The ramp is centred on vcmo, where the OTA's common-mode loop holds qp and qn in the modulator.
* The outer comparators' thresholds move by 0.1 to 0.2 mV for each mV between the common modes of
* qp and qn and of the ladder, and vdd/2 lies 39 mV below vcmo at tt.
Vramp ramp 0 PWL(0 -0.32 1u 0.32)
Eqp sqp 0 VOL = 'v(vcmo) + v(ramp)/2'
Eqn sqn 0 VOL = 'v(vcmo) - v(ramp)/2'
XRsqp sqp qp vssa rppd w=1u l=15.3u b=0
XRsqn sqn qn vssa rppd w=1u l=15.3u b=0

* bias block from VREF
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p
Xbias vref ibn ibdac ibeld ib vcmo_bias vcmi vdda vssa bias
Vmcm vcmo_bias vcmo 0

* stand-in loads for the other bias outputs
XMLibn ibn ibn vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibdac ibdac ibdac vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibeld ibeld ibeld vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.include $ROOT/circuits/flash.spice

Xflash qp qn ck ib vcmo dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 vdda vddd vssa flash

* flip-flop input and wire on every output
Xload0 dout0 vddd vssa ffinput
Cw_dout0 dout0 0 10f
Xload1 dout1 vddd vssa ffinput
Cw_dout1 dout1 0 10f
Xload2 dout2 vddd vssa ffinput
Cw_dout2 dout2 0 10f
Xload3 dout3 vddd vssa ffinput
Cw_dout3 dout3 0 10f
Xload4 dout4 vddd vssa ffinput
Cw_dout4 dout4 0 10f
Xload5 dout5 vddd vssa ffinput
Cw_dout5 dout5 0 10f
Xload6 dout6 vddd vssa ffinput
Cw_dout6 dout6 0 10f
Xload7 dout7 vddd vssa ffinput
Cw_dout7 dout7 0 10f
Xload8 dout8 vddd vssa ffinput
Cw_dout8 dout8 0 10f
Xload9 dout9 vddd vssa ffinput
Cw_dout9 dout9 0 10f
Xload10 dout10 vddd vssa ffinput
Cw_dout10 dout10 0 10f
Xload11 dout11 vddd vssa ffinput
Cw_dout11 dout11 0 10f
Xload12 dout12 vddd vssa ffinput
Cw_dout12 dout12 0 10f
Xload13 dout13 vddd vssa ffinput
Cw_dout13 dout13 0 10f
Xload14 dout14 vddd vssa ffinput
Cw_dout14 dout14 0 10f

.subckt ffinput d vddd vssa
XMn dn d vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp dn d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ffinput

* start every SR latch cleared
.ic v(dout0)=0 v(dout1)=0 v(dout2)=0 v(dout3)=0 v(dout4)=0 v(dout5)=0 v(dout6)=0 v(dout7)=0 v(dout8)=0 v(dout9)=0 v(dout10)=0 v(dout11)=0 v(dout12)=0 v(dout13)=0 v(dout14)=0

.control
save vdda vddd ramp ck vcmo xflash.tap8 xflash.top xflash.bottom i(vvdda) i(vvddd) i(vmcm)
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
* A 0.5 ns step limit keeps the run near one minute; the edges are still resolved by the
* truncation error control.
tran 0.5n 1010n

let half = v(vddd)[0]/2

* ladder operating point
meas tran vtop find v(xflash.top) at=2n
meas tran vbottom find v(xflash.bottom) at=2n
meas tran vcentre find v(xflash.tap8) at=2n
meas tran vcmo_dc find v(vcmo) at=2n
let lsb_mv = (vtop - vbottom)/16*1e3
let centre_mv = (vcentre - vcmo_dc)*1e3
echo "ladder segment = $&lsb_mv mV, centre above vcmo = $&centre_mv mV"
meas tran icm avg i(vmcm) from=2n to=1000n
let i_vcmo_ua = -icm*1e6
echo "i_vcmo_ua = $&i_vcmo_ua"

* thermometer count against the ideal after each edge
* The ideal thresholds are those of the ladder as biased, because its current is a copy of I_REF
* and the feedback scales with it. The segment is printed above.
let fails = 0
let cycle = 0
while cycle < 40
  let tedge = 5n + cycle*25n
  let tread = tedge + 12n
  let din = -0.32 + 0.64*tedge/1u
  let ideal = 0
  let near = 0
  let count = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let threshold = ($k - 7)*2*lsb_mv*1e-3
    if din > threshold
      let ideal = ideal + 1
    end
    if abs(din - threshold) < 5m
      let near = 1
    end
    meas tran bit find v(dout$k) at=$&tread
    if bit > half
      let count = count + 1
    end
  end
  let error = abs(count - ideal)
  if error > near
    let fails = fails + 1
  end
  echo "cycle $&cycle: input $&din V, count $&count, ideal $&ideal"
  let cycle = cycle + 1
end
echo "flash_fail = $&fails"

* supply power over the ramp
meas tran ia avg i(vvdda) from=5n to=1005n
meas tran id avg i(vvddd) from=5n to=1005n
let p_flash_uw = -(ia*v(vdda)[0] + id*v(vddd)[0])*1e6
echo "p_flash_uw = $&p_flash_uw"
.endc

.end
