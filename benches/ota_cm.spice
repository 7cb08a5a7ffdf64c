OTA common-mode loop gain with the biquad network, quantizer sum and DAC as load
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

* bias block of the common-mode loop
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias
Edrv drv 0 vcmi 0 1

* common-mode loop, broken between the CMFB diode and the load gates
Rip drv vip 100
Rin drv vin 100
Xnet vip vin vgp vgn outp outn t3 t2 t1 t0 0 sab_network
Xcore vgp vgn outp outn cmg ibn nb t3 t2 t1 t0 vdda 0 ota_core
Xcmfb outp outn vcmo cmd nb vdda 0 ota_cmfb
Vinjc cmg cmd dc 0 ac 1
Iinjc 0 cmd dc 0 ac 0
Cwp outp 0 10f
Cwn outn 0 10f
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
save outp outn cmg cmd i(vinjc) i(vdda)

* operating point
op
let vocm_cm = (v(outp)+v(outn))/2
echo "vocm_cm_loop_v = $&vocm_cm"

ac dec 40 1e3 10e9

* common-mode return ratio by voltage and current injection
* The load gates are no open circuit at a few hundred MHz, so voltage injection alone
* reads high there. The two runs are combined as T = (Tv Ti - 1)/(Tv + Ti + 2).
let tv = -v(cmd)/v(cmg)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 1e3 10e9
let iforward = -i(vinjc)
let ti = (1 - iforward)/iforward
let tcm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = cph(tcm)*180/pi
meas ac f_cm when tcmdb=0 cross=last
meas ac ph_cm find tcmph at=f_cm
let cm_pm_deg = 180 + ph_cm - 360*floor((360 + ph_cm)/360)
let f_cm_mhz = f_cm/1e6
echo "f_cm_mhz = $&f_cm_mhz"
echo "cm_pm_deg = $&cm_pm_deg"

wrdata ota_loop_cm.txt tcmdb tcmph
.endc
.end
