Settling of the quantizer sum after the DAC clock edge
* The OTA outputs are held by ideal drivers, so only R_S, the flash's inputs and the ELD
* cells set the settling. A full-scale step (code 0 to 15 and back) is the worst case.

.include $ROOT/circuits/flash.spice
.include $ROOT/circuits/dac.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p

* bias block, stand-in load for the OTA reference
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias
XMLibn 0 ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock through its buffers, ckd rising at the falling edges of clk (37.5 ns + k * 25 ns)
Vclk clk_s 0 pulse(0 {vddd} 25n 100p 100p 12.4n 25n)
Rclk clk_s clk 50
Xclk clk ckq ckd vddd 0 clkgen
Vrst rst_s 0 {vddd}
Rrst rst_s rst_n 50

* OTA outputs and virtual grounds held at their common modes
Eoutp outp 0 vcmo 0 1
Eoutn outn 0 vcmo 0 1
Evg vg 0 vcmi 0 1

* quantizer sum and flash
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Cw_qp qp 0 15f
Cw_qn qn 0 15f
Xflash qp qn ckq ibflash vcmo d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdda vddd 0 flash

* every unit selected for the cycle latched at 87.5 ns, none before or after
Vsel sel_s 0 pwl(0 0 77n 0 77.1n {vddd} 102n {vddd} 102.1n 0)
Rsel sel_s sel 50
Xdac sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ ckd rst_n vg vg qp qn ibdac ibeld vdda vddd 0 dac

.control
save qp qn ckd ckq vddd
tran 0.02n 140n
let diff = v(qp) - v(qn)
let half = v(vddd)[0]/2

* edges of ckd that load the step up and the step down
meas tran t_up when v(ckd)=$&half rise=3
meas tran t_down when v(ckd)=$&half rise=4

* final values just ahead of the next edge, then the last time the sum is 10 mV away
let end_up = t_up + 23n
let end_down = t_down + 23n
meas tran final_up find diff at=$&end_up
meas tran final_down find diff at=$&end_down
let error_up = abs(diff - final_up)
let error_down = abs(diff - final_down)
meas tran last_up when error_up=0.01 fall=last from=$&t_up to=$&end_up
meas tran last_down when error_down=0.01 fall=last from=$&t_down to=$&end_down
let settle_up_ns = (last_up - t_up)*1e9
let settle_down_ns = (last_down - t_down)*1e9
let step_mv = (final_up - final_down)*1e3
let settle_ns = settle_up_ns
if settle_down_ns > settle_up_ns
  let settle_ns = settle_down_ns
end
echo "step_mv = $&step_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
