Input-referred noise of the biquad with its DAC and bias
* The modulator is clocked and ngspice has no periodic noise analysis, so vn_in_uv is an
* estimate from .noise of the loop filter and DAC held in one static state.

.param vbal = 0.234
.param cslow = 1
.param code=7
.param tb3={floor(code/8)} tb2={floor(code/4)-2*floor(code/8)} tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p

* bias block
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias

* stand-in loads for the ELD DAC and flash references
XMLibeld ibeld ibeld 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibflash ibflash ibflash 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input driver on vcmi
* The source resistors are noiseless because their noise belongs to the driver.
Edrv drv 0 vcmi 0 1
Vsigp sigp drv dc {vbal/2} ac 0.5
Vsign sign drv dc {-vbal/2} ac 0.5 180
Efbp ipsrc sigp xslow 0 -0.5
Efbn insrc sign xslow 0 0.5
Rsp ipsrc vip 100 noisy=0
Rsn insrc vin 100 noisy=0
XMLvcmi 0 vcmi 0 0 sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* slow DC loop
* The open biquad has no defined DC point, so an ideal integrator (1 F on 1 uS)
* trims the input differential until outp = outn. It adds to the input in series with the
* signal source, so it cancels from the input-referred noise, and slow_loop_share prints
* the largest part of the input it takes from 10 Hz up.
Gslow 0 xslow outp outn 1u
Cslow xslow 0 {cslow}
Rslow xslow 0 1e9 noisy=0
.nodeset v(xslow)=0 v(vgp)={0.35*vdd/1.2} v(vgn)={0.35*vdd/1.2} v(outp)={vdd/2} v(outn)={vdd/2}

* biquad at the corner's trim code
.include $ROOT/circuits/sab.spice
Vt3 t3 0 {tb3*vdd}
Vt2 t2 0 {tb2*vdd}
Vt1 t1 0 {tb1*vdd}
Vt0 t0 0 {tb0*vdd}
Xsab vip vin vgp vgn outp outn t3 t2 t1 t0 vcmo ibn vdda 0 sab

* quantizer sum
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Cqp qp 0 200f
Cqn qn 0 200f

* DAC with 11 units on and 4 off
.include $ROOT/circuits/dac.spice
Rck vddd ckd 50
Rrst vddd rst_n 50
Rsel1 vddd selhi 50
Rsel0 0 sello 50
Xdac selhi selhi selhi selhi selhi selhi selhi selhi selhi selhi selhi sello sello sello sello
+ ckd rst_n dacp dacn qp qn ibdac ibeld vdda vddd 0 dac
Vmdacp dacp vgp 0
Vmdacn dacn vgn 0

* latch states with ckd high
* The master is held by its keeper alone, so its state is set here and checked by dac_ones.
.nodeset v(xdac.xu0.xcell.m)={vddd} v(xdac.xu0.xcell.mf)=0 v(xdac.xu0.xcell.s)=0 v(xdac.xu0.xcell.bit)={vddd} v(xdac.xu0.xcell.bitn)=0
.nodeset v(xdac.xu1.xcell.m)={vddd} v(xdac.xu1.xcell.mf)=0 v(xdac.xu1.xcell.s)=0 v(xdac.xu1.xcell.bit)={vddd} v(xdac.xu1.xcell.bitn)=0
.nodeset v(xdac.xu2.xcell.m)={vddd} v(xdac.xu2.xcell.mf)=0 v(xdac.xu2.xcell.s)=0 v(xdac.xu2.xcell.bit)={vddd} v(xdac.xu2.xcell.bitn)=0
.nodeset v(xdac.xu3.xcell.m)={vddd} v(xdac.xu3.xcell.mf)=0 v(xdac.xu3.xcell.s)=0 v(xdac.xu3.xcell.bit)={vddd} v(xdac.xu3.xcell.bitn)=0
.nodeset v(xdac.xu4.xcell.m)={vddd} v(xdac.xu4.xcell.mf)=0 v(xdac.xu4.xcell.s)=0 v(xdac.xu4.xcell.bit)={vddd} v(xdac.xu4.xcell.bitn)=0
.nodeset v(xdac.xu5.xcell.m)={vddd} v(xdac.xu5.xcell.mf)=0 v(xdac.xu5.xcell.s)=0 v(xdac.xu5.xcell.bit)={vddd} v(xdac.xu5.xcell.bitn)=0
.nodeset v(xdac.xu6.xcell.m)={vddd} v(xdac.xu6.xcell.mf)=0 v(xdac.xu6.xcell.s)=0 v(xdac.xu6.xcell.bit)={vddd} v(xdac.xu6.xcell.bitn)=0
.nodeset v(xdac.xu7.xcell.m)={vddd} v(xdac.xu7.xcell.mf)=0 v(xdac.xu7.xcell.s)=0 v(xdac.xu7.xcell.bit)={vddd} v(xdac.xu7.xcell.bitn)=0
.nodeset v(xdac.xu8.xcell.m)={vddd} v(xdac.xu8.xcell.mf)=0 v(xdac.xu8.xcell.s)=0 v(xdac.xu8.xcell.bit)={vddd} v(xdac.xu8.xcell.bitn)=0
.nodeset v(xdac.xu9.xcell.m)={vddd} v(xdac.xu9.xcell.mf)=0 v(xdac.xu9.xcell.s)=0 v(xdac.xu9.xcell.bit)={vddd} v(xdac.xu9.xcell.bitn)=0
.nodeset v(xdac.xu10.xcell.m)={vddd} v(xdac.xu10.xcell.mf)=0 v(xdac.xu10.xcell.s)=0 v(xdac.xu10.xcell.bit)={vddd} v(xdac.xu10.xcell.bitn)=0
.nodeset v(xdac.xu11.xcell.m)=0 v(xdac.xu11.xcell.mf)={vddd} v(xdac.xu11.xcell.s)={vddd} v(xdac.xu11.xcell.bit)=0 v(xdac.xu11.xcell.bitn)={vddd}
.nodeset v(xdac.xu12.xcell.m)=0 v(xdac.xu12.xcell.mf)={vddd} v(xdac.xu12.xcell.s)={vddd} v(xdac.xu12.xcell.bit)=0 v(xdac.xu12.xcell.bitn)={vddd}
.nodeset v(xdac.xu13.xcell.m)=0 v(xdac.xu13.xcell.mf)={vddd} v(xdac.xu13.xcell.s)={vddd} v(xdac.xu13.xcell.bit)=0 v(xdac.xu13.xcell.bitn)={vddd}
.nodeset v(xdac.xu14.xcell.m)=0 v(xdac.xu14.xcell.mf)={vddd} v(xdac.xu14.xcell.s)={vddd} v(xdac.xu14.xcell.bit)=0 v(xdac.xu14.xcell.bitn)={vddd}

* operating point by Newton iteration from the nodesets
* Gmin and source stepping are off because both start far from the nodesets, where the
* keeper-held masters settle at random. The direct iteration needs more than the default
* 100 steps on this deck.
.options gminsteps=0 srcsteps=0 itl1=2000

.control
save vddd sigp sign outp outn vip vin vgp vgn xslow i(Vmdacp) i(Vmdacn)
+ xdac.xu0.xcell.bit xdac.xu1.xcell.bit xdac.xu2.xcell.bit xdac.xu3.xcell.bit
+ xdac.xu4.xcell.bit xdac.xu5.xcell.bit xdac.xu6.xcell.bit xdac.xu7.xcell.bit
+ xdac.xu8.xcell.bit xdac.xu9.xcell.bit xdac.xu10.xcell.bit xdac.xu11.xcell.bit
+ xdac.xu12.xcell.bit xdac.xu13.xcell.bit xdac.xu14.xcell.bit

* operating point
op
let half = v(vddd)/2
let dac_ones = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let dac_ones = dac_ones + (v(xdac.xu{$unit}.xcell.bit) gt half)
end
let vin_bal_mv = (v(vip)-v(vin))*1e3
let out_dm_mv = (v(outp)-v(outn))*1e3
let out_cm_v = (v(outp)+v(outn))/2
let dac_p_ua = i(Vmdacp)*1e6
let dac_n_ua = i(Vmdacn)*1e6
echo "dac_ones = $&dac_ones"
set ones = "$&dac_ones"
echo "dac_p_ua = $&dac_p_ua"
echo "dac_n_ua = $&dac_n_ua"
echo "vin_bal_mv = $&vin_bal_mv"
echo "out_dm_mv = $&out_dm_mv"
let out_off = abs(out_dm_mv) gt 10
set off = "$&out_off"
echo "out_cm_v = $&out_cm_v"

* signal gain from the differential input
ac dec 30 10 625k
let gain2 = mag((v(outp)-v(outn))/(v(sigp)-v(sign)))^2
let slow_share = vecmax(mag(v(xslow)/(v(sigp)-v(sign))))
echo "slow_loop_share = $&slow_share"

* output noise, referred to the input point by point
* Reset first, because the operating point fails to converge from the state that ac leaves.
reset
noise v(outp,outn) Vsigp dec 30 10 625k 1
setplot noise1

* write every device's density for the ranking
let inref_gain2 = ac1.gain2
set filetype=ascii
write noise_devices.raw

let density2 = onoise_spectrum^2/ac1.gain2
let weighted = density2*frequency
let points = length(weighted)
let vn2 = (mean(weighted)*points - (weighted[0]+weighted[points-1])/2)*log(10)/30
let vn_in_uv = sqrt(vn2)*1e6
let floor_nv = sqrt(density2[points-1])*1e9
echo "vn_in_nv_625k = $&floor_nv"
if $ones ne 11
  echo "the DAC did not hold 11 units on"
  let vn_in_uv = 1000
end
if $off ne 0
  echo "the slow loop did not balance the outputs"
  let vn_in_uv = 1000
end
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
