Supply current of each block while the modulator converts the -3 dBFS sine
* Each block takes its supplies through its own 0 V source, so the run splits the power that
* mod_sine measures in total. The blocks are wired as in circuits/modulator.spice, with two
* differences: each select comes straight from its comparator, as with dwa_en at 0, because the
* averaging logic is co-simulated as events and draws no supply current in ngspice, and there are
* no wire estimates. The record is 60 cycles from the sine's negative peak, of which the last 40
* are averaged.
.param phase=-90 code=7
.param tb3={floor(code/8)} tb2={floor(code/4)-2*floor(code/8)} tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}
.param amplitude={0.25*10**(-3/20)}

.include $ROOT/circuits/sab.spice
.include $ROOT/circuits/flash.spice
.include $ROOT/circuits/dac.spice

* supplies, one source a block
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vbias vdda vdda_bias 0
Vsab vdda vdda_sab 0
Vflash_a vdda vdda_flash 0
Vflash_d vddd vddd_flash 0
Vdac_a vdda vdda_dac 0
Vdac_d vddd vddd_dac 0
Vclk_d vddd vddd_clk 0
Vrst_d vddd vddd_rst 0

* trim code and reference, as in mod_sine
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

* input around vcmi through 100 Ohm a side
Ecm cm 0 vcmi 0 1
Vip vip_s cm sin(0 {amplitude} 100k 0 0 {phase})
Vin vin_s cm sin(0 {amplitude} 100k 0 0 {phase+180})
Rip vip_s vip 100
Rin vin_s vin 100

* the modulator's blocks
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda_bias 0 bias
Xclk clk ckq ckd vddd_clk 0 clkgen
Xsab vip vin vgp vgn outp outn t3 t2 t1 t0 vcmo ibn vdda_sab 0 sab
* the reset's inverter and switches, sized as in the modulator
XMRSTP rst rst_n vddd_rst vddd_rst sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRSTN rst rst_n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSO outp rst outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSG vgp rst vgn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Xflash qp qn ckq ibflash vcmo d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ vdda_flash vddd_flash 0 flash
Xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 ckd rst_n vgp vgn qp qn ibdac ibeld
+ vdda_dac vddd_dac 0 dac

.options reltol=1e-3 abstol=1e-10

.control
save vdda vddd i(vdda) i(vddd) i(vbias) i(vsab) i(vflash_a) i(vflash_d) i(vdac_a) i(vdac_d) i(vclk_d) i(vrst_d)
tran 1n 1.5u
let start = 0.5u
let stop = 1.5u
meas tran i_vdda avg i(vdda) from=$&start to=$&stop
meas tran i_vddd avg i(vddd) from=$&start to=$&stop
meas tran i_bias avg i(vbias) from=$&start to=$&stop
meas tran i_sab avg i(vsab) from=$&start to=$&stop
meas tran i_flash_a avg i(vflash_a) from=$&start to=$&stop
meas tran i_flash_d avg i(vflash_d) from=$&start to=$&stop
meas tran i_dac_a avg i(vdac_a) from=$&start to=$&stop
meas tran i_dac_d avg i(vdac_d) from=$&start to=$&stop
meas tran i_clk_d avg i(vclk_d) from=$&start to=$&stop
meas tran i_rst_d avg i(vrst_d) from=$&start to=$&stop
* supply currents in uA, positive into the circuit
let total_vdda_ua = -i_vdda*1e6
let total_vddd_ua = -i_vddd*1e6
let bias_ua = i_bias*1e6
let loop_filter_ua = i_sab*1e6
let flash_vdda_ua = i_flash_a*1e6
let flash_vddd_ua = i_flash_d*1e6
let dac_vdda_ua = i_dac_a*1e6
let dac_vddd_ua = i_dac_d*1e6
let clock_vddd_ua = i_clk_d*1e6
let reset_vddd_ua = i_rst_d*1e6
let p_total_mw = (total_vdda_ua + total_vddd_ua)*v(vdda)[0]*1e-3
echo "total_vdda_ua = $&total_vdda_ua"
echo "total_vddd_ua = $&total_vddd_ua"
echo "bias_ua = $&bias_ua"
echo "loop_filter_ua = $&loop_filter_ua"
echo "flash_vdda_ua = $&flash_vdda_ua"
echo "flash_vddd_ua = $&flash_vddd_ua"
echo "dac_vdda_ua = $&dac_vdda_ua"
echo "dac_vddd_ua = $&dac_vddd_ua"
echo "clock_vddd_ua = $&clock_vddd_ua"
echo "reset_vddd_ua = $&reset_vddd_ua"
echo "p_total_mw = $&p_total_mw"
.endc
.end
