Reference current loop stability
* The loop is opened between R_REF and the amplifier's gate input (fb).

* supply and reference
Vdda vdda 0 {vdd}
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p

.include $ROOT/circuits/bias.spice

* bias core, loop broken at the amplifier input
Xcore vref fb vr ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias_core
Vinj fb vr dc 0 ac 1

* consumer diodes
Vmibn ibn dibn 0
XMLibn dibn dibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibdac ibdac dibdac 0
XMLibdac dibdac dibdac 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibeld ibeld dibeld 0
XMLibeld dibeld dibeld 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmibflash ibflash dibflash 0
XMLibflash dibflash dibflash 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate loads on the dividers
XMLvcmo 0 vcmo 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLvcmi 0 vcmi 0 0 sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.control
save v(fb) v(vr) v(vcmo) v(vcmi) i(Vmibn) i(Vmibdac) i(Vmibeld) i(Vmibflash) i(Vdda)

* operating point
op
let iref = i(Vmibdac)*1e6
let iibn = i(Vmibn)*1e6
let idd = -i(Vdda)*1e6
echo "i_ref_ua = $&iref"
echo "i_ibn_ua = $&iibn"
echo "i_vdda_ua = $&idd"
echo "vcmo_v = $&v(vcmo)"
echo "vcmi_v = $&v(vcmi)"

* loop gain
ac dec 50 1k 10g
let gain = -v(vr)/v(fb)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
let f_cross = 0
let phase_cross = -180
meas ac f_cross when gain_db=0 fall=last
meas ac phase_cross find gain_deg at=f_cross
let pm = 180 + phase_cross
let ugf = f_cross/1e6
echo "ugf_mhz = $&ugf"
echo "pm_deg = $&pm"
.endc
.end
