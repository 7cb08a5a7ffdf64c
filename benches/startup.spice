Bias, biquad and DAC start-up from a supply ramp
* Run a ramps the supplies from 0 in 1 us. Run b holds them up from t = 0 and releases the
* constant-gm cell from its zero-current state. Both start every other node at 0 V (uic).

.param start = 0
.param vbal = 33.8m

* supplies and reference
Vdda vdda 0 pwl(0 {start*vdd} 1u {vdd})
Vddd vddd 0 pwl(0 {start*vddd} 1u {vddd})
Vrefsrc vrefsrc 0 pwl(0 {start*0.4} 1u 0.4)
Rref vrefsrc vref 1k
Cref vref 0 10p

* bias block
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias
.ic v(xbias.xcore.pgate)={start*vdd} v(xbias.xcore.ngate)=0

* clock buffers, one falling clock edge
* The DAC resets through its flop data, so clk is held high during the ramp (ckd low, every
* master follows its reset gate) and falls once at 1.2 us to load the reset pattern. The
* slaves power up unreset and stay so until that edge, which is later than the first edge
* of a running clock.
Vclk clksrc 0 pwl(0 {start*vddd} 1u {vddd} 1.2u {vddd} 1.2001u 0)
Rclk clksrc clk 50
Xclkgen clk ckq ckd vddd 0 clkgen

* input driver on vcmi
* The reset pattern leaves one net unit sunk from vgp, so vip sits vbal above vin to hold
* the outputs near their common mode.
Edrv drv 0 vcmi 0 1
Vbalp ipsrc drv {vbal/2}
Vbaln insrc drv {-vbal/2}
Rsp ipsrc vip 100
Rsn insrc vin 100
XMLvcmi 0 vcmi 0 0 sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* biquad at trim code 7
.include $ROOT/circuits/sab.spice
Vmibn ibn ibn_ota 0
Xsab vip vin vgp vgn outp outn 0 vdda vdda vdda vcmo ibn_ota vdda 0 sab

* quantizer sum
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Cqp qp 0 200f
Cqn qn 0 200f

* DAC held in reset
* rst_n stays low, so after the edge the even units hold 1 and the odd ones 0 whatever the
* sel lines carry. The sel lines carry the same pattern.
.include $ROOT/circuits/dac.spice
Rrst 0 rst_n 50
Rsel1 vddd selhi 50
Rsel0 0 sello 50
Vmibdac ibdac ibdac_dac 0
Xdac selhi sello selhi sello selhi sello selhi sello selhi sello selhi sello selhi sello selhi
+ ckd rst_n vgp vgn qp qn ibdac_dac dibeld vdda vddd 0 dac

* stand-in loads for the ELD DAC and flash references
Vmibeld ibeld dibeld 0
XMLibeld dibeld dibeld 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibflash ibflash dibflash 0
XMLibflash dibflash dibflash 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save vcmo outp outn vgp vgn vddd i(Vmibn) i(Vmibdac) i(Vmibeld) i(Vmibflash)
+ xdac.xu0.xcell.bit xdac.xu1.xcell.bit xdac.xu2.xcell.bit xdac.xu3.xcell.bit
+ xdac.xu4.xcell.bit xdac.xu5.xcell.bit xdac.xu6.xcell.bit xdac.xu7.xcell.bit
+ xdac.xu8.xcell.bit xdac.xu9.xcell.bit xdac.xu10.xcell.bit xdac.xu11.xcell.bit
+ xdac.xu12.xcell.bit xdac.xu13.xcell.bit xdac.xu14.xcell.bit
let t_settle = 0

* run with the supplies ramped, then held up
* Final values are means over the last 5 us, because the open biquad still rings there
* (about 250 kHz, decaying) after the DAC edge.
foreach start 0 1
  alterparam start = $start
  reset

  * A 10 ns maximum step, because with 20 ns the ss_hot ramp stops on a too-small timestep
  * near vref.
  tran 10n 20u 0 10n uic

  * name the signals
  let i_ibn = i(Vmibn)
  let i_ibdac = i(Vmibdac)
  let i_ibeld = i(Vmibeld)
  let i_ibflash = i(Vmibflash)
  let v_outcm = (v(outp)+v(outn))/2
  let v_outdm = v(outp)-v(outn)
  let last = length(time)-1
  if time[last] lt 19.9u
    echo "start $start: transient stopped at $&time[last] s"
    let t_settle = 1000
  end
  let window = time ge 15u
  let fin_dm = v_outdm[last]
  let fin_cm = mean(v_outcm*window)/mean(window)
  echo "start $start: final output cm $&fin_cm V, dm $&fin_dm V"

  * swing of the open biquad over the last 5 us
  let cm_late = v_outcm*window + fin_cm*(1-window)
  let dm_late = v_outdm*window + fin_dm*(1-window)
  let cm_swing_mv = (vecmax(cm_late)-vecmin(cm_late))*1e3
  let dm_swing_mv = (vecmax(dm_late)-vecmin(dm_late))*1e3
  echo "start $start: output swing over the last 5 us, cm $&cm_swing_mv mV, dm $&dm_swing_mv mV"

  * DAC pattern after the edge
  let half = v(vddd)[last]/2
  let dac_ones = 0
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let dac_ones = dac_ones + (v(xdac.xu{$unit}.xcell.bit)[last] gt half)
  end
  echo "start $start: dac_ones = $&dac_ones"

  * currents within 2% of their final value
  foreach signal i_ibn i_ibdac i_ibeld i_ibflash
    let x = $signal
    let final = mean(x*window)/mean(window)
    let outside = abs(x - final) gt 0.02*abs(final)
    let t_last = vecmax(time*outside)*1e6
    let final_ua = final*1e6
    echo "start $start: $signal ends at $&final_ua uA, settles at $&t_last us"
    if t_last gt t_settle
      let t_settle = t_last
    end
    if final_ua lt 5
      echo "start $start: $signal never starts"
      let t_settle = 1000
    end
  end

  * output common mode within 20 mV of its final value
  let outside = abs(v_outcm - fin_cm) gt 0.02
  let t_last = vecmax(time*outside)*1e6
  echo "start $start: v_outcm settles at $&t_last us"
  if t_last gt t_settle
    let t_settle = t_last
  end
end

echo "t_settle_us = $&t_settle"
.endc
.end
