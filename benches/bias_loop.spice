Reference current loop stability
* The loop is opened between R_REF (vr) and the amplifier's gate input (fb). Near the crossover
* MA2's gate impedance is of the order of R_REF, so a voltage injection alone reads the gain
* with too much phase. The loop gain is taken from a voltage and a current injection at the
* same break (Middlebrook's double injection).

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/flash.spice

* bias core, loop broken at the amplifier input
Xcore vref fbgate vr ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias_core
Vinj fb vr dc 0 ac 1
Vprobe fb fbgate 0
Iinj 0 fb dc 0 ac 0

* OTA bias input
* ibn is a copy from the constant-gm cell, outside the loop, so a diode stands in for the OTA
Vmibn ibn dibn 0
XMLibn dibn dibn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC held in reset
* ibdac and ibeld feed its references and the units' gates. ckd is high, so every slave
* follows its reset gate and the even units hold 1, the odd ones 0.
Rrst 0 rst_n 50
Rckd vddd ckd 50
Rsel1 vddd selhi 50
Rsel0 0 sello 50
Vmibdac ibdac ibdac_dac 0
Vmibeld ibeld ibeld_dac 0
Xdac selhi sello selhi sello selhi sello selhi sello selhi sello selhi sello selhi sello selhi
+ ckd rst_n vgp vgn qp qn ibdac_dac ibeld_dac vdda vddd 0 dac

* virtual grounds through the input resistors from a driver on vcmi
Edrv drv 0 vcmi 0 1
Rsp drv vsp 100
Rsn drv vsn 100
XR1P vsp vgp 0 rppd w=1u l=30u b=0
XR1N vsn vgn 0 rppd w=1u l=30u b=0

* quantizer sum from outputs held at vcmo
Eout outc 0 vcmo 0 1
XRSP outc qp 0 rppd w=1u l=15.4u b=0
XRSN outc qn 0 rppd w=1u l=15.4u b=0

* flash with its clock low
* ibflash feeds the ladder's current mirrors, and the ladder's centre tie loads vcmo.
Rckq 0 ckq 50
Vmibflash ibflash ibflash_flash 0
Xflash qp qn ckq ibflash_flash vcmo dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 vdda vddd 0 flash

* OTA common-mode sense gate on vcmo, and a driver's gate on vcmi
XMLvcmo 0 vcmo 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMLvcmi 0 vcmi 0 0 sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.control
save v(fb) v(vr) i(Vinj) i(Vprobe) v(vcmo) v(vcmi) i(Vmibn) i(Vmibdac) i(Vmibeld) i(Vmibflash)
+ i(Vdda)

* operating point
op
let iref = i(Vmibdac)*1e6
let iibn = i(Vmibn)*1e6
let ield = i(Vmibeld)*1e6
let iflash = i(Vmibflash)*1e6
let idd = -i(Vdda)*1e6
echo "i_ref_ua = $&iref"
echo "i_ibn_ua = $&iibn"
echo "i_ibeld_ua = $&ield"
echo "i_ibflash_ua = $&iflash"
echo "i_vdda_ua = $&idd"
echo "vcmo_v = $&v(vcmo)"
echo "vcmi_v = $&v(vcmi)"

* voltage injection
ac dec 50 10 10g
let tv = -v(vr)/v(fb)
let tv_db = db(tv)
let tv_deg = 180/pi*cph(tv)
meas ac f_cross_v when tv_db=0 fall=last
meas ac phase_cross_v find tv_deg at=f_cross_v
let pm_v = 180 + phase_cross_v
echo "pm_vinj_deg = $&pm_v"

* current injection
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 10 10g
let ti = i(Vinj)/i(Vprobe)

* loop gain from both
let tv = ac1.tv
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac f_cross when gain_db=0 fall=last
meas ac phase_cross find gain_deg at=f_cross
let pm = 180 + phase_cross
let ugf = f_cross/1e6
echo "ugf_mhz = $&ugf"
echo "pm_deg = $&pm"

* gain margin at the first -180 degree point
meas ac gain_180 find gain_db when gain_deg=-180 cross=1
let gm = -gain_180
echo "gm_db = $&gm"
.endc
.end
