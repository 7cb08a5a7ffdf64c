Reference current against supply
* Instance a drives the DAC's sink reference leg, instance b holds ibdac at v(vr), so that
* the copy's drain-voltage error shows apart from the amplifier's offset.

* supplies and reference
Vdda vdda 0 {vdd}
Vrefsrc vrefsrc 0 0.4
Rref vrefsrc vref 1k
Cref vref 0 10p

.include $ROOT/circuits/bias.spice

* bias on the DAC's reference leg
Xa vref vra vra ibna ibdaca ibelda ibflasha vcmoa vcmia vdda 0 bias_core
Vmibdaca ibdaca dacgate 0

* stand-in for the DAC's sink reference, the devices of XRN, XMKR and XMKRC
XRN dacgate dacnf 0 rppd w=4u l=11.6u b=0
XMKR dackr dacnf 0 0 sg13_lv_nmos w=40.02u l=8u ng=56 as=8.464p ad=7.404p ps=69.4u pd=60.72u
XMKRC dacnf dacgate dackr 0 sg13_lv_nmos w=320.16u l=4u ng=56 as=67.68p ad=59.24p ps=366.76u pd=340.88u

* bias with ibdac held at v(vr)
Xb vref vrb vrb ibnb ibdacb ibeldb ibflashb vcmob vcmib vdda 0 bias_core
Ehold ibdacb 0 vrb 0 1

* consumer diodes
XMLibna ibna ibna 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibelda ibelda ibelda 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibflasha ibflasha ibflasha 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibnb ibnb ibnb 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibeldb ibeldb ibeldb 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLibflashb ibflashb ibflashb 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R_REF alone at VREF
Vrref rref 0 0.4
XRREF rref 0 0 rppd w=2u l=76.5u b=0

.control
save v(vref) v(vra) v(vrb) v(dacgate) v(xa.amid) v(xa.adiode) v(xa.tail) i(Vmibdaca) i(Ehold) i(Vrref)

* sweep the supply over its range
dc Vdda 1.08 1.32 0.12
let iref = -i(Vrref)
let ibdac = i(Vmibdaca)
let ihold = i(Ehold)
let total_pct = (ibdac/iref - 1)*100
let offset_uv = (v(vref) - v(vra))*1e6
let copy_pct = (ibdac*(0.4/v(vra))/iref - 1)*100
let hold_pct = (ihold*(0.4/v(vrb))/iref - 1)*100

* print each supply point
let worst = 0
let point = 0
foreach supply 1v08 1v20 1v32
  let total = total_pct[point]
  let offset = offset_uv[point]
  let copy = copy_pct[point]
  let hold = hold_pct[point]
  let gate = v(dacgate)[point]
  let amid = v(xa.amid)[point]
  let adiode = v(xa.adiode)[point]
  let tail = v(xa.tail)[point]
  echo "ibdac_err_pct_$supply = $&total"
  echo "offset_uv_$supply = $&offset"
  echo "copy_err_pct_$supply = $&copy"
  echo "hold_err_pct_$supply = $&hold"
  echo "v_ibdac_$supply = $&gate"
  echo "v_amid_$supply = $&amid"
  echo "v_adiode_$supply = $&adiode"
  echo "v_tail_$supply = $&tail"
  if abs(total) gt abs(worst)
    let worst = total
  end
  let point = point + 1
end
echo "ibdac_err_worst_pct = $&worst"
.endc
.end
