OTA loop gain with the biquad network as load
.param code=7
.param tb3={floor(code/8)} tb2={floor(code/4)-2*floor(code/8)} tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}

* supplies and references
Vdda vdda 0 {vdd}
Vcmo vcmo_s 0 {vdd/2}
Rcmo vcmo_s vcmo 10k
Ibn vdda ibn 10u
Vcmi vcmi 0 {0.35*vdd/1.2}
Rip vcmi vip 100
Rin vcmi vin 100
Vt3 t3 0 {tb3*vdd}
Vt2 t2 0 {tb2*vdd}
Vt1 t1 0 {tb1*vdd}
Vt0 t0 0 {tb0*vdd}

* network and OTA, loop broken at the OTA inputs
.include $ROOT/circuits/sab.spice
Xnet vip vin vgp vgn outp outn t3 t2 t1 t0 0 sab_network
Vinjp gp vgp dc 0 ac 0.5
Vinjn gn vgn dc 0 ac 0.5 180
Xota gp gn outp outn vcmo ibn t3 t2 t1 t0 vdda 0 ota

* quantizer sum
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Cqp qp 0 200f
Cqn qn 0 200f

.control
op
print v(outp) v(outn) v(vgp) v(xota.xcore.x1) v(xota.cmc) v(xota.xcore.tail) i(vdda)
ac dec 40 1e3 10e9
let a = (v(outp)-v(outn))/(v(gp)-v(gn))
let t = -(v(vgp)-v(vgn))/(v(gp)-v(gn))
let adb = db(a)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugb_hz when adb=0 fall=1
meas ac fc when tdb=0 cross=last
meas ac phfc find tph at=fc
let pm_deg = 180 + phfc - 360*floor((180+phfc)/360)
print pm_deg
let ugb_mhz = ugb_hz/1e6
print ugb_mhz
wrdata ota_loop.txt tdb tph adb
.endc
.end
