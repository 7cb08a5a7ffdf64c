Modulator converting a -3 dBFS 100 kHz sine
.param phase=-90 code=7
.param tb3={floor(code/8)} tb2={floor(code/4)-2*floor(code/8)} tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}
.param amplitude={0.25*10**(-3/20)}

.include $ROOT/circuits/sab.spice
.include $ROOT/circuits/flash.spice
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/modulator.spice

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

* clock, rising edges at k * 25 ns, and reset for the first two of them
Vclk clk_s 0 pulse(0 {vddd} 25n 100p 100p 12.4n 25n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 55n 0 55.1n {vddd})
Rrst rst_s rst_n 50

* Drive the sine around the modulator's own vcmi through 100 Ohm a side.
Ecm cm 0 vcmi 0 1
Vip vip_s cm sin(0 {amplitude} 100k 0 0 {phase})
Vin vin_s cm sin(0 {amplitude} 100k 0 0 {phase+180})
Rip vip_s vip 100
Rin vin_s vin 100

Xmod vip vin clk rst_n vref t3 t2 t1 t0 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
+ vcmi vdda vddd 0 modulator

* Start from the operating point. rst_n low shorts the biquad's state, and the DAC latches
* take the reset pattern at the first falling clock edge (37.5 ns).

* The loop's signals are tenths of a volt, so a relative tolerance of 1e-3 is enough here.
* It gave the same boxcar error as 1e-4 over 40 cycles in 0.6 of the CPU time. With the
* default abstol and chgtol it stopped on "timestep too small" at vref.
* chgtol stays at 1e-15 and the step limit at 0.5 ns. With the preamplified comparator the
* default chgtol and a 1 ns limit run through at every corner in 57 % of the CPU time, but
* they move boxcar at ss_cold and gain_error_sine by more than a tenth of their margins.
.options reltol=1e-3 abstol=1e-10 chgtol=1e-15

.control
save vdda vddd vip vin clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 i(vdda) i(vddd)
let stop = 5.875u
tran 0.5n 5.875u

* analog power after the reset
let start = 75e-9
meas tran idda avg i(vdda) from=$&start to=$&stop
meas tran iddd avg i(vddd) from=$&start to=$&stop
let p_analog_mw = -(idda*v(vdda)[0] + iddd*v(vddd)[0])*1e3
echo "p_analog_mw = $&p_analog_mw"

* record for the boxcar measurement
linearize vip vin clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
set wr_singlescale
set wr_vecnames
wrdata mod_run.txt vip vin clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
.endc
.end
