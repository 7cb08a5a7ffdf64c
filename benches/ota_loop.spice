OTA loop gain with the biquad network, quantizer sum and DAC as load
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
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p

* static DAC controls
Vsel sel 0 0
Vckd ckd_s 0 {vddd}
Rckd ckd_s ckd 50
Vrst rst_n 0 0
Vckq ckq_s 0 0
Rckq ckq_s ckq 50

* bias block of the differential loop
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias
Edrv drv 0 vcmi 0 1

* differential loop, broken at the OTA inputs
Rip drv vip 100
Rin drv vin 100
Xnet vip vin vgp vgn outp outn t3 t2 t1 t0 0 sab_network
Vinjp gp vgp dc 0 ac 0.5
Vinjn gn vgn dc 0 ac 0.5 180
Iinjp 0 vgp dc 0 ac 0
Iinjn 0 vgn dc 0 ac 0
Xota gp gn outp outn vcmo ibn t3 t2 t1 t0 vdda 0 ota
Xdac sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel ckd rst_n vgp vgn qp qn ibdac ibeld vdda vddd 0 dac
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Xflash qp qn ckq ibflash vcmo d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdda vddd 0 flash

* DC servo, bench only: it holds the outputs balanced in the operating point against the
* DAC's odd unit, and its 1e9 s time constant takes it out of every ac frequency
Esense esense 0 outp outn 1
Rservo esense servo 1e9
Cservo servo 0 1
Gservop vgp 0 servo 0 1m
Gservon 0 vgn servo 0 1m

.control
save outp outn vgp vgn gp gn i(vinjp) i(vinjn) i(vdda)

* operating point
op
let vocm = (v(outp)+v(outn))/2
let idd_ua = -i(vdda)*1e6
echo "vocm_v = $&vocm"
echo "idd_bench_ua = $&idd_ua"

ac dec 40 1e3 10e9

* open-loop gain of the OTA
let a = (v(outp)-v(outn))/(v(gp)-v(gn))
let adb = db(a)
meas ac ugb_hz when adb=0 fall=1
let ugb_mhz = ugb_hz/1e6
echo "ugb_mhz = $&ugb_mhz"

* UGB against its tt value at the trimmed code, 105.9 MHz (this bench, extracted core)
let ugb_track_pct = (ugb_mhz/105.9 - 1)*100
echo "ugb_track_pct = $&ugb_track_pct"

* differential return ratio by voltage injection, combined below with current injection
let tvd = -(v(vgp)-v(vgn))/(v(gp)-v(gn))

alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1e3 10e9

* differential return ratio
* The input pair's gate capacitance is no open circuit above 100 MHz, so voltage
* injection alone reads high there. The two runs are combined as for the common mode.
let idforward = i(vinjn) - i(vinjp)
let tid = (1 - idforward)/idforward
let t = (ac1.tvd*tid - 1)/(ac1.tvd + tid + 2)
let tdb = db(t)
let tph = cph(t)*180/pi

* phase margin at the highest crossing above 30 MHz
meas ac f_cross when tdb=0 cross=last from=30e6
meas ac ph_cross find tph at=f_cross
let pm_deg = 180 + ph_cross - 360*floor((360 + ph_cross)/360)
echo "pm_deg = $&pm_deg"

* Take the gain margin where the return ratio turns positive (phase -180) below 3 MHz.
* The largest |T| there is the C1 path rising towards the crossing, not the C2 - C1 region.
meas ac f_pos when tph=-180 cross=1 to=3e6
meas ac t_pos find tdb at=f_pos
let lf_gm_db = -t_pos
echo "lf_gm_db = $&lf_gm_db"

* share of the C1 path in the return ratio's largest low-frequency value
let c0 = 1 - 10^(-lf_gm_db/20)
echo "c0 = $&c0"

wrdata ota_loop.txt tdb tph ac1.adb
.endc
.end
