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

* clock buffers, clock held low
Rclk 0 clk 50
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
* rst_n stays low, so the even units hold 1 and the odd ones 0 whatever the sel lines and
* ckd do. The sel lines carry the same pattern.
.include $ROOT/circuits/dac.spice
Rrst 0 rst_n 50
Rsel1 vddd selhi 50
Rsel0 0 sello 50
Vmibdac ibdac ibdac_dac 0
Xdac selhi sello selhi sello selhi sello selhi sello selhi sello selhi sello selhi sello selhi
+ ckd rst_n vgp vgn ibdac_dac vdda vddd 0 dac

* stand-in loads for the ELD DAC and flash references
Vmibeld ibeld dibeld 0
XMLibeld dibeld dibeld 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibflash ibflash dibflash 0
XMLibflash dibflash dibflash 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save vcmo outp outn vgp vgn i(Vmibn) i(Vmibdac) i(Vmibeld) i(Vmibflash)
let t_settle = 0

* run with the supplies ramped, then held up
* Final values are means over the last 5 us, because the open biquad may still swing.
foreach start 0 1
  alterparam start = $start
  reset
  tran 10n 20u 0 20n uic

  * name the signals
  let i_ibn = i(Vmibn)
  let i_ibdac = i(Vmibdac)
  let i_ibeld = i(Vmibeld)
  let i_ibflash = i(Vmibflash)
  let v_outcm = (v(outp)+v(outn))/2
  let v_outdm = v(outp)-v(outn)
  let last = length(time)-1
  let window = time ge 15u
  let fin_dm = v_outdm[last]
  let fin_cm = mean(v_outcm*window)/mean(window)
  echo "start $start: final output cm $&fin_cm V, dm $&fin_dm V"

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
