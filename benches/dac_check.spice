DAC and ELD DAC check

.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/eld_dac.spice

* sel driver, the size of a comparator latch output
.subckt tb_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* bias block output, one PMOS mirror leg
.subckt tb_ibias ib vdd vss
Iref pbias vss 10u
XMD pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO ib pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

* supplies, one pair a DAC to read its own current
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vdda_m vdda_m 0 {vdd}
Vddd_m vddd_m 0 {vddd}
Vdda_e vdda_e 0 {vdd}
Vddd_e vddd_e 0 {vddd}
Vdda_h vdda_h 0 {vdd}
Vddd_h vddd_h 0 {vddd}

* clock, ckd rises at 12.5 ns + k 25 ns
Vck ckdrv 0 PULSE(0 {vddd} 12.45n 100p 100p 12.4n 25n)
Rck ckdrv ckd 50

* reset, released between clock edges after two cycles
Vrst rstdrv 0 PWL(0 0 55n 0 55.1n {vddd})
Rrst rstdrv rst_n 50

* sel groups A (sel0-7) and B (sel8-14), inverted by the drivers
* Each change lands 0.3 ns after a ckd edge to exercise the flip-flop hold time.
Vsela seldrv_a 0 PWL(0 0 37.75n 0 37.85n {vddd} 87.75n {vddd} 87.85n 0 137.75n 0 137.85n {vddd} 162.75n {vddd} 162.85n 0 187.75n 0 187.85n {vddd} 212.75n {vddd} 212.85n 0)
Vselb seldrv_b 0 PWL(0 0 37.75n 0 37.85n {vddd} 87.75n {vddd} 87.85n 0 137.75n 0 137.85n {vddd} 187.75n {vddd} 187.85n 0)

Xdrv_m0 seldrv_a msel0 vddd vssa tb_inv
Xdrv_m1 seldrv_a msel1 vddd vssa tb_inv
Xdrv_m2 seldrv_a msel2 vddd vssa tb_inv
Xdrv_m3 seldrv_a msel3 vddd vssa tb_inv
Xdrv_m4 seldrv_a msel4 vddd vssa tb_inv
Xdrv_m5 seldrv_a msel5 vddd vssa tb_inv
Xdrv_m6 seldrv_a msel6 vddd vssa tb_inv
Xdrv_m7 seldrv_a msel7 vddd vssa tb_inv
Xdrv_m8 seldrv_b msel8 vddd vssa tb_inv
Xdrv_m9 seldrv_b msel9 vddd vssa tb_inv
Xdrv_m10 seldrv_b msel10 vddd vssa tb_inv
Xdrv_m11 seldrv_b msel11 vddd vssa tb_inv
Xdrv_m12 seldrv_b msel12 vddd vssa tb_inv
Xdrv_m13 seldrv_b msel13 vddd vssa tb_inv
Xdrv_m14 seldrv_b msel14 vddd vssa tb_inv
Xdrv_e0 seldrv_a esel0 vddd vssa tb_inv
Xdrv_e1 seldrv_a esel1 vddd vssa tb_inv
Xdrv_e2 seldrv_a esel2 vddd vssa tb_inv
Xdrv_e3 seldrv_a esel3 vddd vssa tb_inv
Xdrv_e4 seldrv_a esel4 vddd vssa tb_inv
Xdrv_e5 seldrv_a esel5 vddd vssa tb_inv
Xdrv_e6 seldrv_a esel6 vddd vssa tb_inv
Xdrv_e7 seldrv_a esel7 vddd vssa tb_inv
Xdrv_e8 seldrv_b esel8 vddd vssa tb_inv
Xdrv_e9 seldrv_b esel9 vddd vssa tb_inv
Xdrv_e10 seldrv_b esel10 vddd vssa tb_inv
Xdrv_e11 seldrv_b esel11 vddd vssa tb_inv
Xdrv_e12 seldrv_b esel12 vddd vssa tb_inv
Xdrv_e13 seldrv_b esel13 vddd vssa tb_inv
Xdrv_e14 seldrv_b esel14 vddd vssa tb_inv
Xdrv_h0 seldrv_a hsel0 vddd vssa tb_inv
Xdrv_h1 seldrv_a hsel1 vddd vssa tb_inv
Xdrv_h2 seldrv_a hsel2 vddd vssa tb_inv
Xdrv_h3 seldrv_a hsel3 vddd vssa tb_inv
Xdrv_h4 seldrv_a hsel4 vddd vssa tb_inv
Xdrv_h5 seldrv_a hsel5 vddd vssa tb_inv
Xdrv_h6 seldrv_a hsel6 vddd vssa tb_inv
Xdrv_h7 seldrv_a hsel7 vddd vssa tb_inv
Xdrv_h8 seldrv_b hsel8 vddd vssa tb_inv
Xdrv_h9 seldrv_b hsel9 vddd vssa tb_inv
Xdrv_h10 seldrv_b hsel10 vddd vssa tb_inv
Xdrv_h11 seldrv_b hsel11 vddd vssa tb_inv
Xdrv_h12 seldrv_b hsel12 vddd vssa tb_inv
Xdrv_h13 seldrv_b hsel13 vddd vssa tb_inv
Xdrv_h14 seldrv_b hsel14 vddd vssa tb_inv
Vvssa vssa 0 0

* bias currents
Xib_m ib_m vdda vssa tb_ibias
Xib_e ib_e vdda vssa tb_ibias
Xib_h ib_h vdda vssa tb_ibias

* main DAC into held virtual grounds, stepped over their range
Xmain msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7 msel8 msel9 msel10 msel11 msel12 msel13 msel14 ckd rst_n outp outn ib_m vdda_m vddd_m 0 dac
Vop outp 0 PWL(0 0.35 300n 0.35 300.5n 0.32 350n 0.32 350.5n 0.39 400n 0.39 400.5n 0.35)
Von outn 0 PWL(0 0.35 300n 0.35 300.5n 0.39 350n 0.39 350.5n 0.32 400n 0.32 400.5n 0.35)

* ELD DAC into the quantizer sum, R_S from each OTA output
Xeld esel0 esel1 esel2 esel3 esel4 esel5 esel6 esel7 esel8 esel9 esel10 esel11 esel12 esel13 esel14 ckd rst_n qp qn ib_e vdda_e vddd_e 0 eld_dac
* 4 kOhm: the sum resistor R_S
XRSP vop_ota qp 0 rppd w=1u l=15.4u b=0
* 4 kOhm: the sum resistor R_S
XRSN von_ota qn 0 rppd w=1u l=15.4u b=0
Vopo vop_ota 0 {vdd/2}
Vono von_ota 0 {vdd/2}
* Flash inputs are stood in by one gate a comparator until the flash exists.
XCQP0 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN0 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP1 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN1 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP2 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN2 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP3 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN3 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP4 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN4 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP5 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN5 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP6 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN6 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP7 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN7 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP8 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN8 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP9 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN9 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP10 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN10 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP11 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN11 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP12 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN12 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP13 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN13 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQP14 0 qp 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XCQN14 0 qn 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* ELD DAC with held outputs, for headroom
Xeldh hsel0 hsel1 hsel2 hsel3 hsel4 hsel5 hsel6 hsel7 hsel8 hsel9 hsel10 hsel11 hsel12 hsel13 hsel14 ckd rst_n hp hn ib_h vdda_h vddd_h 0 eld_dac
Vhp hp 0 PWL(0 {vdd/2} 300n {vdd/2} 300.5n {vdd/2-0.3} 350n {vdd/2-0.3} 350.5n {vdd/2+0.3} 400n {vdd/2+0.3} 400.5n 0.3)
Vhn hn 0 PWL(0 {vdd/2} 300n {vdd/2} 300.5n {vdd/2+0.3} 350n {vdd/2+0.3} 350.5n {vdd/2-0.3} 400n {vdd/2-0.3} 400.5n 0.9)

.control
save v(ckd) v(vddd) v(qp) v(qn) i(vop) i(von) i(vhp) i(vhn) i(vdda_m) i(vddd_m) i(vdda_e) i(vddd_e)
tran 10p 450n 0 20p

* differential outputs
let half = v(vddd)[0]/2
let idm = i(von) - i(vop)
let vqe = v(qp) - v(qn)

* reset, code 0 and code 15 levels
meas tran id_rst avg idm from=40n to=48n
meas tran id_zero avg idm from=100n to=110n
meas tran id_full avg idm from=150n to=160n
meas tran vq_rst avg vqe from=40n to=48n
meas tran vq_zero avg vqe from=100n to=110n
meas tran vq_full avg vqe from=150n to=160n
let ones_reset_main = 15*(id_rst - id_zero)/(id_full - id_zero)
let ones_reset_eld = 15*(vq_rst - vq_zero)/(vq_full - vq_zero)
echo "ones_reset_main = $&ones_reset_main"
echo "ones_reset_eld = $&ones_reset_eld"

* codes 8 and 7, each 0.3 ns behind the edge that must not take it
meas tran id_eight avg idm from=205n to=211n
meas tran id_seven avg idm from=230n to=236n
let ones_eight = 15*(id_eight - id_zero)/(id_full - id_zero)
let ones_seven = 15*(id_seven - id_zero)/(id_full - id_zero)
echo "ones_code8 = $&ones_eight"
echo "ones_code7 = $&ones_seven"

* clock-to-output delay and 1% settling, main DAC
let mid = (id_full + id_zero)/2
let tol = 0.01*abs(id_full - id_zero)
let err_up = abs(idm - id_full)
let err_dn = abs(idm - id_zero)
meas tran tck_up when v(ckd)=$&half rise=1 from=110n to=115n
meas tran tck_dn when v(ckd)=$&half rise=1 from=160n to=165n
meas tran tmid_up when idm=$&mid cross=1 from=110n to=137n
meas tran tmid_dn when idm=$&mid cross=1 from=160n to=187n
meas tran tset_up when err_up=$&tol cross=last from=110n to=137n
meas tran tset_dn when err_dn=$&tol cross=last from=160n to=187n
let t_cq_up_ns = (tmid_up - tck_up)*1e9
let t_cq_dn_ns = (tmid_dn - tck_dn)*1e9
let t_settle_up_ns = (tset_up - tck_up)*1e9
let t_settle_dn_ns = (tset_dn - tck_dn)*1e9
echo "t_cq_up_ns = $&t_cq_up_ns"
echo "t_cq_dn_ns = $&t_cq_dn_ns"
echo "t_settle_up_ns = $&t_settle_up_ns"
echo "t_settle_dn_ns = $&t_settle_dn_ns"

* clock-to-output delay and 1% settling, ELD DAC at the sum
let qmid = (vq_full + vq_zero)/2
let qtol = 0.01*abs(vq_full - vq_zero)
let qerr_up = abs(vqe - vq_full)
let qerr_dn = abs(vqe - vq_zero)
meas tran tqmid_up when vqe=$&qmid cross=1 from=110n to=137n
meas tran tqmid_dn when vqe=$&qmid cross=1 from=160n to=187n
meas tran tqset_up when qerr_up=$&qtol cross=last from=110n to=137n
meas tran tqset_dn when qerr_dn=$&qtol cross=last from=160n to=187n
let eld_t_cq_up_ns = (tqmid_up - tck_up)*1e9
let eld_t_cq_dn_ns = (tqmid_dn - tck_dn)*1e9
let eld_t_settle_up_ns = (tqset_up - tck_up)*1e9
let eld_t_settle_dn_ns = (tqset_dn - tck_dn)*1e9
echo "eld_t_cq_up_ns = $&eld_t_cq_up_ns"
echo "eld_t_cq_dn_ns = $&eld_t_cq_dn_ns"
echo "eld_t_settle_up_ns = $&eld_t_settle_up_ns"
echo "eld_t_settle_dn_ns = $&eld_t_settle_dn_ns"
let eld_step_mv = abs(vq_full - vq_zero)*1e3
echo "eld_step_mv = $&eld_step_mv"

* unit currents at code 15, main DAC: sinks on outp, sources on outn
meas tran ip_nom avg i(vop) from=290n to=299n
meas tran in_nom avg i(von) from=290n to=299n
meas tran ip_lo avg i(vop) from=340n to=349n
meas tran in_hi avg i(von) from=340n to=349n
meas tran ip_hi avg i(vop) from=390n to=399n
meas tran in_lo avg i(von) from=390n to=399n
let iu_sink_ua = -ip_nom/15*1e6
let iu_source_ua = in_nom/15*1e6
let balance_pct = 200*(iu_source_ua - iu_sink_ua)/(iu_source_ua + iu_sink_ua)
let sink_lo_pct = 100*(ip_lo/ip_nom - 1)
let sink_hi_pct = 100*(ip_hi/ip_nom - 1)
let source_lo_pct = 100*(in_lo/in_nom - 1)
let source_hi_pct = 100*(in_hi/in_nom - 1)
echo "iu_sink_ua = $&iu_sink_ua"
echo "iu_source_ua = $&iu_source_ua"
echo "balance_pct = $&balance_pct"
echo "sink_032_pct = $&sink_lo_pct"
echo "sink_039_pct = $&sink_hi_pct"
echo "source_032_pct = $&source_lo_pct"
echo "source_039_pct = $&source_hi_pct"

* unit currents at code 15, ELD DAC with held outputs
meas tran hp_nom avg i(vhp) from=290n to=299n
meas tran hn_nom avg i(vhn) from=290n to=299n
meas tran hp_lo avg i(vhp) from=340n to=349n
meas tran hn_hi avg i(vhn) from=340n to=349n
meas tran hp_hi avg i(vhp) from=390n to=399n
meas tran hn_lo avg i(vhn) from=390n to=399n
meas tran hp_abs avg i(vhp) from=440n to=449n
meas tran hn_abs avg i(vhn) from=440n to=449n
let eld_iu_sink_ua = -hp_nom/15*1e6
let eld_iu_source_ua = hn_nom/15*1e6
let eld_balance_pct = 200*(eld_iu_source_ua - eld_iu_sink_ua)/(eld_iu_source_ua + eld_iu_sink_ua)
let eld_sink_lo_pct = 100*(hp_lo/hp_nom - 1)
let eld_sink_hi_pct = 100*(hp_hi/hp_nom - 1)
let eld_source_lo_pct = 100*(hn_lo/hn_nom - 1)
let eld_source_hi_pct = 100*(hn_hi/hn_nom - 1)
let eld_sink_03_pct = 100*(hp_abs/hp_nom - 1)
let eld_source_09_pct = 100*(hn_abs/hn_nom - 1)
echo "eld_iu_sink_ua = $&eld_iu_sink_ua"
echo "eld_iu_source_ua = $&eld_iu_source_ua"
echo "eld_balance_pct = $&eld_balance_pct"
echo "eld_sink_low_pct = $&eld_sink_lo_pct"
echo "eld_sink_high_pct = $&eld_sink_hi_pct"
echo "eld_source_low_pct = $&eld_source_lo_pct"
echo "eld_source_high_pct = $&eld_source_hi_pct"
echo "eld_sink_0v3_pct = $&eld_sink_03_pct"
echo "eld_source_0v9_pct = $&eld_source_09_pct"

* supply current of the main DAC while it switches
meas tran ia_m avg i(vdda_m) from=62.5n to=237.5n
meas tran id_m avg i(vddd_m) from=62.5n to=237.5n
meas tran ia_e avg i(vdda_e) from=62.5n to=237.5n
meas tran id_e avg i(vddd_e) from=62.5n to=237.5n
let i_vdda_ua = -ia_m*1e6
let i_vddd_ua = -id_m*1e6
let eld_i_vdda_ua = -ia_e*1e6
let eld_i_vddd_ua = -id_e*1e6
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_vddd_ua = $&i_vddd_ua"
echo "eld_i_vdda_ua = $&eld_i_vdda_ua"
echo "eld_i_vddd_ua = $&eld_i_vddd_ua"
.endc

.end
