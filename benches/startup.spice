Bias start-up from a supply ramp
* Run a ramps the supplies from 0 in 1 us. Run b holds them up from t = 0 and releases the
* constant-gm cell from its zero-current state. Both start every other node at 0 V (uic).

.param start = 0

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

* consumer diodes
Vmibn ibn dibn 0
XMLibn dibn dibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibdac ibdac dibdac 0
XMLibdac dibdac dibdac 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibeld ibeld dibeld 0
XMLibeld dibeld dibeld 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibflash ibflash dibflash 0
XMLibflash dibflash dibflash 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate loads on the dividers
XMLvcmo 0 vcmo 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLvcmi 0 vcmi 0 0 sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.control
save vcmo vcmi i(Vmibn) i(Vmibdac) i(Vmibeld) i(Vmibflash)
let t_settle = 0

* run with the supplies ramped, then held up
foreach start 0 1
  alterparam start = $start
  reset
  tran 10n 20u 0 20n uic

  * name the signals
  let i_ibn = i(Vmibn)
  let i_ibdac = i(Vmibdac)
  let i_ibeld = i(Vmibeld)
  let i_ibflash = i(Vmibflash)
  let v_vcmo = v(vcmo)
  let v_vcmi = v(vcmi)

  * currents within 2% of their final value
  foreach signal i_ibn i_ibdac i_ibeld i_ibflash
    let x = $signal
    let final = x[length(x)-1]
    let outside = abs(x - final) gt 0.02*abs(final)
    let t_last = vecmax(time*outside)*1e6
    echo "start $start: $signal settles at $&t_last us"
    if t_last gt t_settle
      let t_settle = t_last
    end
  end

  * voltages within 20 mV of their final value
  foreach signal v_vcmo v_vcmi
    let x = $signal
    let final = x[length(x)-1]
    let outside = abs(x - final) gt 0.02
    let t_last = vecmax(time*outside)*1e6
    echo "start $start: $signal settles at $&t_last us"
    if t_last gt t_settle
      let t_settle = t_last
    end
  end
end

echo "t_settle_us = $&t_settle"
.endc
.end
