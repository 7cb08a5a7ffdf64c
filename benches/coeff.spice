Loop pulse response of the biquad
.param code=7
.param tb3={floor(code/8)} tb2={floor(code/4)-2*floor(code/8)} tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}

.include $ROOT/circuits/sab.spice
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/flash.spice

* supplies, trim code and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vt3 t3 0 {tb3*vdd}
Vt2 t2 0 {tb2*vdd}
Vt1 t1 0 {tb1*vdd}
Vt0 t0 0 {tb0*vdd}
Vref vref_s 0 0.4
Rref vref_s vref 1k
Cref vref 0 10p

* clock and reset through their source impedances
Vclk clk_s 0 pulse(0 {vddd} 25n 100p 100p 12.4n 25n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 60n 0 60.1n {vddd})
Rrst rst_s rst_n 50

* Hold the reset pattern (even units 1) and pulse unit 7 for the cycle latched at 112.5 ns.
* The unit's ELD cell switches with it, so the first sample holds l1 + k0 and the later
* ones the filter alone. The latches take the reset pattern from rst_n at the first
* falling clock edge (37.5 ns).
Vhi hi_s 0 {vddd}
Rhi hi_s hi 1k
Vlo lo_s 0 0
Rlo lo_s lo 1k
Vpulse pulse_s 0 pwl(0 0 103n 0 103.1n {vddd} 128n {vddd} 128.1n 0)
Rpulse pulse_s pulse 1k

* Balance the odd unit with the input so that the biquad starts near rest.
Vcm cm_s 0 {0.35*vdd/1.2}
Vip vip_s cm_s {0.25/15}
Vin vin_s cm_s {-0.25/15}
Rip vip_s vip 100
Rin vin_s vin 100

* blocks
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias
Xclk clk ckq ckd vddd 0 clkgen
Xsab vip vin vgp vgn outp outn t3 t2 t1 t0 vcmo ibn vdda 0 sab
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Xdac hi lo hi lo hi lo hi pulse hi lo hi lo hi lo hi ckd rst_n vgp vgn qp qn ibdac ibeld vdda vddd 0 dac
Xflash qp qn ckq ibflash vcmo d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdda vddd 0 flash

* DC servo, bench only: it balances the outputs in the operating point and, with its
* 1e9 s time constant, stays frozen through the transient
Esense esense 0 outp outn 1
Rservo esense servo 1e9
Cservo servo 0 1
Gservop vgp 0 servo 0 1m
Gservon 0 vgn servo 0 1m

.control
save qp qn ckq
tran 0.25n 340n
let diff = v(qp) - v(qn)
linearize diff ckq
wrdata pulse.txt diff ckq
.endc
.end
