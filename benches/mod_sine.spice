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

* averaging on
Vdwa dwa_s 0 {vddd}
Rdwa dwa_s dwa_en 50

* averaging logic, compiled into the run folder from rtl/dwa.sv and rtl/dwa_cosim.sv
* d_cosim takes one delay for every output change. It is the routed logic's slowest path to
* sel at the slow corner with the 5 % derate, 2.51 ns from the clock's rising edge (dwa_flow,
* 2026-12-24); therm to sel is 1.70 ns. The input bridges add 1 ps.
.param logic_delay=2.51n
.model dwa_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model dwa_logic d_cosim(simulation="ivlng" sim_args=["dwa_cosim"] delay={logic_delay})
.model dwa_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* Drive the sine around the modulator's own vcmi through 100 Ohm a side.
Ecm cm 0 vcmi 0 1
Vip vip_s cm sin(0 {amplitude} 100k 0 0 {phase})
Vin vin_s cm sin(0 {amplitude} 100k 0 0 {phase+180})
Rip vip_s vip 100
Rin vin_s vin 100

Xmod vip vin clk rst_n vref t3 t2 t1 t0 dwa_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
+ vcmi vdda vddd 0 modulator

* Start from the operating point. rst_n low shorts the biquad's state, and the DAC latches
* take the reset pattern at the first falling clock edge (37.5 ns).

* The loop's signals are tenths of a volt, so a relative tolerance of 1e-3 is enough here.
* It gave the same boxcar error as 1e-4 over 40 cycles in 0.6 of the CPU time.
* The default chgtol and a 1 ns step limit keep the run inside its budget. Every event of the
* co-simulated logic is a breakpoint, and with chgtol at 1e-15 and a 0.5 ns limit the events
* doubled the time points (6,850 against 3,317 over 20 cycles at tt).
.options reltol=1e-3 abstol=1e-10

.control
save vdda vddd vip vin clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 i(vdda) i(vddd)
save xmod.ckq xmod.ckd xmod.sel0 xmod.sel1 xmod.sel2 xmod.sel3 xmod.sel4 xmod.sel5 xmod.sel6 xmod.sel7 xmod.sel8 xmod.sel9 xmod.sel10 xmod.sel11 xmod.sel12 xmod.sel13 xmod.sel14
let stop = 5.875u
tran 1n 5.875u

* analog power after the reset
let start = 75e-9
meas tran idda avg i(vdda) from=$&start to=$&stop
meas tran iddd avg i(vddd) from=$&start to=$&stop
let p_analog_mw = -(idda*v(vdda)[0] + iddd*v(vddd)[0])*1e3
let p_vdda_mw = -idda*v(vdda)[0]*1e3
let p_vddd_mw = -iddd*v(vddd)[0]*1e3
echo "p_analog_mw = $&p_analog_mw"
echo "p_vdda_mw = $&p_vdda_mw"
echo "p_vddd_mw = $&p_vddd_mw"

* record for the timing of the half cycle, at the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata mod_timing.txt xmod.ckq xmod.ckd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 xmod.sel0 xmod.sel1 xmod.sel2 xmod.sel3 xmod.sel4 xmod.sel5 xmod.sel6 xmod.sel7 xmod.sel8 xmod.sel9 xmod.sel10 xmod.sel11 xmod.sel12 xmod.sel13 xmod.sel14

* record for the boxcar measurement
linearize vip vin clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
set wr_singlescale
set wr_vecnames
wrdata mod_run.txt vip vin clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
.endc
.end
