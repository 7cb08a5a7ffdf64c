DAC unit currents and full scale, one state a clock cycle

.include $ROOT/circuits/dac.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p

* bias block and stand-in loads for the OTA and flash references
Xbias vref ibn ibdac_b ibeld_b ibflash vcmo vcmi vdda 0 bias
Vmibdac ibdac_b ibdac 0
Vmibeld ibeld_b ibeld 0
XMLibn 0 ibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibflash ibflash ibflash 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* virtual grounds and quantizer sum held at their common modes
* The virtual grounds sit at vcmi and the sum at vcmo in the modulator. Each source's
* current, from its node into the DAC, is what the DAC sinks there.
Vvg vg 0 {0.35*vdd/1.2}
Vq q 0 {vdd/2}
Vmvgp vg vgp 0
Vmvgn vg vgn 0
Vmqp q qp 0
Vmqn q qn 0

* clock, rising ckd edges at 12.5 ns + k * 25 ns, reset released
Vckd ckd_s 0 pulse(0 {vddd} 12.5n 100p 100p 12.4n 25n)
Rckd ckd_s ckd 50
Vrst rst_s 0 {vddd}
Rrst rst_s rst_n 50

* Select every unit off for the first cycle, walk a single 1 through units 0 to 14, then
* set them all.
Vsel0 sel0_s 0 pwl(0 0 27.5n 0 27.6n {vddd} 52.5n {vddd} 52.6n 0 402.5n 0 402.6n {vddd})
Rsel0 sel0_s sel0 50
Vsel1 sel1_s 0 pwl(0 0 52.5n 0 52.6n {vddd} 77.5n {vddd} 77.6n 0 402.5n 0 402.6n {vddd})
Rsel1 sel1_s sel1 50
Vsel2 sel2_s 0 pwl(0 0 77.5n 0 77.6n {vddd} 102.5n {vddd} 102.6n 0 402.5n 0 402.6n {vddd})
Rsel2 sel2_s sel2 50
Vsel3 sel3_s 0 pwl(0 0 102.5n 0 102.6n {vddd} 127.5n {vddd} 127.6n 0 402.5n 0 402.6n {vddd})
Rsel3 sel3_s sel3 50
Vsel4 sel4_s 0 pwl(0 0 127.5n 0 127.6n {vddd} 152.5n {vddd} 152.6n 0 402.5n 0 402.6n {vddd})
Rsel4 sel4_s sel4 50
Vsel5 sel5_s 0 pwl(0 0 152.5n 0 152.6n {vddd} 177.5n {vddd} 177.6n 0 402.5n 0 402.6n {vddd})
Rsel5 sel5_s sel5 50
Vsel6 sel6_s 0 pwl(0 0 177.5n 0 177.6n {vddd} 202.5n {vddd} 202.6n 0 402.5n 0 402.6n {vddd})
Rsel6 sel6_s sel6 50
Vsel7 sel7_s 0 pwl(0 0 202.5n 0 202.6n {vddd} 227.5n {vddd} 227.6n 0 402.5n 0 402.6n {vddd})
Rsel7 sel7_s sel7 50
Vsel8 sel8_s 0 pwl(0 0 227.5n 0 227.6n {vddd} 252.5n {vddd} 252.6n 0 402.5n 0 402.6n {vddd})
Rsel8 sel8_s sel8 50
Vsel9 sel9_s 0 pwl(0 0 252.5n 0 252.6n {vddd} 277.5n {vddd} 277.6n 0 402.5n 0 402.6n {vddd})
Rsel9 sel9_s sel9 50
Vsel10 sel10_s 0 pwl(0 0 277.5n 0 277.6n {vddd} 302.5n {vddd} 302.6n 0 402.5n 0 402.6n {vddd})
Rsel10 sel10_s sel10 50
Vsel11 sel11_s 0 pwl(0 0 302.5n 0 302.6n {vddd} 327.5n {vddd} 327.6n 0 402.5n 0 402.6n {vddd})
Rsel11 sel11_s sel11 50
Vsel12 sel12_s 0 pwl(0 0 327.5n 0 327.6n {vddd} 352.5n {vddd} 352.6n 0 402.5n 0 402.6n {vddd})
Rsel12 sel12_s sel12 50
Vsel13 sel13_s 0 pwl(0 0 352.5n 0 352.6n {vddd} 377.5n {vddd} 377.6n 0 402.5n 0 402.6n {vddd})
Rsel13 sel13_s sel13 50
Vsel14 sel14_s 0 pwl(0 0 377.5n 0 377.6n {vddd})
Rsel14 sel14_s sel14 50

Xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ ckd rst_n vgp vgn qp qn ibdac ibeld vdda vddd 0 dac

* input resistor, quantizer sum resistor and R_REF, for the ratios
Vr1 r1 0 0.1
XR1 r1 0 0 rppd w=1u l=30u b=0
Vrs rs 0 0.1
XRS rs 0 0 rppd w=1u l=15.4u b=0
Vrref rref 0 0.1
XRREF rref 0 0 rppd w=2u l=76.5u b=0

.options reltol=1e-4

.control
save i(Vmvgp) i(Vmvgn) i(Vmqp) i(Vmqn) i(Vr1) i(Vrs) i(Vrref) i(Vmibdac) i(Vmibeld)
tran 1n 437.5n

* resistors
let r1 = 0.1/(-i(Vr1)[0])
let rs = 0.1/(-i(Vrs)[0])
let rref = 0.1/(-i(Vrref)[0])

* Sample each state 20 ns after its edge. Switching unit k moves each side by its source
* plus its sink current.
let fbp = vector(17)
let fbn = vector(17)
let eldp = vector(17)
let eldn = vector(17)
let cycle = 0
while cycle < 17
  let when = 12.5e-9 + cycle*25e-9 + 20e-9
  meas tran sample_fbp find i(Vmvgp) at=$&when
  meas tran sample_fbn find i(Vmvgn) at=$&when
  meas tran sample_eldp find i(Vmqp) at=$&when
  meas tran sample_eldn find i(Vmqn) at=$&when
  let fbp[cycle] = sample_fbp
  let fbn[cycle] = sample_fbn
  let eldp[cycle] = sample_eldp
  let eldn[cycle] = sample_eldn
  let cycle = cycle + 1
end

* unit currents, (source + sink) / 2 of each unit
let unit = 0
let fb_sum = 0
let eld_sum = 0
while unit < 15
  let state = unit + 1
  let i_fb = ((fbp[state] - fbp[0]) + (fbn[0] - fbn[state]))/4*1e6
  let i_eld = ((eldp[state] - eldp[0]) + (eldn[0] - eldn[state]))/4*1e6
  let fb_sum = fb_sum + i_fb
  let eld_sum = eld_sum + i_eld
  echo "i_fb_$&unit = $&i_fb"
  echo "i_eld_$&unit = $&i_eld"
  let unit = unit + 1
end

* full scale from all off to all on
let i_fs = ((fbp[16] - fbp[0]) + (fbn[0] - fbn[16]))/4
let fs_mv = i_fs*(r1 + 100)*1e3
let fs_err_pct = (fs_mv/250 - 1)*100
let walk_err_pct = (fb_sum*1e-6/i_fs - 1)*100
echo "r1_ohm = $&r1"
echo "rref_ohm = $&rref"

* reference currents and the unit's share of ibdac
let ibdac_ua = i(Vmibdac)[0]*1e6
let ibeld_ua = i(Vmibeld)[0]*1e6
let ibdac_err_pct = (ibdac_ua*1e-6/(0.4/rref) - 1)*100
let unit_share = i_fs/15/(ibdac_ua*1e-6)
echo "ibdac_ua = $&ibdac_ua"
echo "ibeld_ua = $&ibeld_ua"
echo "ibdac_err_pct = $&ibdac_err_pct"
echo "unit_share = $&unit_share"

* the DAC's own share of the full-scale error, against I_u / ibdac = R_REF / (24 (R1 + 100))
let share_err_pct = (unit_share*24*(r1 + 100)/rref - 1)*100
echo "share_err_pct = $&share_err_pct"
echo "fs_mv = $&fs_mv"
echo "fs_err_pct = $&fs_err_pct"
echo "walk_err_pct = $&walk_err_pct"

* source minus sink current a side, all on and all off
let cm_on_ua = -(fbp[16] + fbn[16])/2*1e6
let cm_off_ua = -(fbp[0] + fbn[0])/2*1e6
echo "dac_cm_on_ua = $&cm_on_ua"
echo "dac_cm_off_ua = $&cm_off_ua"

* direct path, k0 = I_e R_S / 10 mV
let i_eld = ((eldp[16] - eldp[0]) + (eldn[0] - eldn[16]))/4/15
let k0 = i_eld*rs/0.01
echo "rs_ohm = $&rs"
echo "k0 = $&k0"
.endc
.end
