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
Xbias2 vref ibn2 ibdac2 ibeld2 ibflash2 vcmo2 vcmi2 vdda 0 bias
Edrv2 drv2 0 vcmi2 0 1

* common-mode loop, broken between the CMFB diode and the load gates
Rip2 drv2 vip2 100
Rin2 drv2 vin2 100
Xnet2 vip2 vin2 vgp2 vgn2 outp2 outn2 t3 t2 t1 t0 0 sab_network
Xcore2 vgp2 vgn2 outp2 outn2 cmg ibn2 nb2 t3 t2 t1 t0 vdda 0 ota_core
Xcmfb2 outp2 outn2 vcmo2 cmd nb2 vdda 0 ota_cmfb
Vinjc cmg cmd dc 0 ac 1
Iinjc 0 cmd dc 0 ac 0
Cw2p outp2 0 10f
Cw2n outn2 0 10f
Xdac2 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel ckd rst_n vgp2 vgn2 qp2 qn2 ibdac2 ibeld2 vdda vddd 0 dac
XRSP2 outp2 qp2 0 rppd w=1u l=15.4u b=0
XRSN2 outn2 qn2 0 rppd w=1u l=15.4u b=0
Xflash2 qp2 qn2 ckq ibflash2 vcmo2 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 vdda vddd 0 flash

* DC servo, bench only: it holds the outputs balanced in the operating point against the
* DAC's odd unit, and its 1e9 s time constant takes it out of every ac frequency
Esense2 esense2 0 outp2 outn2 1
Rservo2 esense2 servo2 1e9
Cservo2 servo2 0 1
Gservop2 vgp2 0 servo2 0 1m
Gservon2 0 vgn2 servo2 0 1m

.control
save outp2 outn2 cmg cmd i(vinjc) i(vdda)

* operating point
op
let vocm_cm = (v(outp2)+v(outn2))/2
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
