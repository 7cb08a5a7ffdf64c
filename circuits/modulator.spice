* Modulator top

.subckt modulator vip vin clk rst_n vref t3 t2 t1 t0 dwa_en dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 vcmi vdda vddd vssa

* references and clocks
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda vssa bias
Xclk clk ckq ckd vddd vssa clkgen

* loop filter
Xsab vip vin vgp vgn outp outn t3 t2 t1 t0 vcmo ibn vdda vssa sab

* loop filter reset
* While rst_n is low the biquad's differential outputs and virtual grounds are shorted, so the
* loop starts from rest when the DAC latches leave their reset pattern. Without it the input
* integrates against the reset pattern for 2.5 cycles and the OTA clips and winds up.
* 0.3u / 0.6u inverter: drives the two switch gates only
XMRSTP rst rst_n vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum logic device
XMRSTN rst rst_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2u / 0.13u: about 1 kOhm at 0.6 V, empties 2.7 pF well within a clock
XMSO outp rst outn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMSO, at the virtual grounds where the gate drive is larger
XMSG vgp rst vgn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* quantizer sum
* R_S 4 kOhm: the ELD unit current in dac.spice sets the direct path against it
XRSP outp qp vssa rppd w=1u l=15.4u b=0
* same as XRSP
XRSN outn qn vssa rppd w=1u l=15.4u b=0

* quantizer
Xflash qp qn ckq ibflash vcmo dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 vdda vddd vssa flash

* averaging logic
* The bench defines the models: dwa_in and dwa_out bridge to the logic, whose RTL runs in
* dwa_logic (d_cosim). Its delay is the routed logic's at the slow corner.
Adwa_in [ckq rst_n dwa_en dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0] [d_ck d_rst_n d_en d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6
+ d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] dwa_in
Adwa [d_ck d_rst_n d_en d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+ d_t1 d_t0] [d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ dwa_logic
Adwa_out [d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ [sel_b14 sel_b13 sel_b12 sel_b11 sel_b10 sel_b9 sel_b8 sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2
+ sel_b1 sel_b0] dwa_out

* logic output stage, one inverter a select
Xsel0 sel_b0 sel0 vddd vssa dac_inv
Xsel1 sel_b1 sel1 vddd vssa dac_inv
Xsel2 sel_b2 sel2 vddd vssa dac_inv
Xsel3 sel_b3 sel3 vddd vssa dac_inv
Xsel4 sel_b4 sel4 vddd vssa dac_inv
Xsel5 sel_b5 sel5 vddd vssa dac_inv
Xsel6 sel_b6 sel6 vddd vssa dac_inv
Xsel7 sel_b7 sel7 vddd vssa dac_inv
Xsel8 sel_b8 sel8 vddd vssa dac_inv
Xsel9 sel_b9 sel9 vddd vssa dac_inv
Xsel10 sel_b10 sel10 vddd vssa dac_inv
Xsel11 sel_b11 sel11 vddd vssa dac_inv
Xsel12 sel_b12 sel12 vddd vssa dac_inv
Xsel13 sel_b13 sel13 vddd vssa dac_inv
Xsel14 sel_b14 sel14 vddd vssa dac_inv

* feedback and ELD DAC, one flip-flop a unit, latched on the falling clock edge
Xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 ckd rst_n vgp vgn qp qn ibdac ibeld vdda vddd vssa dac

* wire estimates
Cw_vip vip vssa 20f
Cw_vin vin vssa 20f
Cw_clk clk vssa 20f
Cw_rst_n rst_n vssa 20f
Cw_vref vref vssa 20f
Cw_vcmi vcmi vssa 20f
Cw_qp qp vssa 15f
Cw_qn qn vssa 15f
Cw_dout0 dout0 vssa 10f
Cw_dout1 dout1 vssa 10f
Cw_dout2 dout2 vssa 10f
Cw_dout3 dout3 vssa 10f
Cw_dout4 dout4 vssa 10f
Cw_dout5 dout5 vssa 10f
Cw_dout6 dout6 vssa 10f
Cw_dout7 dout7 vssa 10f
Cw_dout8 dout8 vssa 10f
Cw_dout9 dout9 vssa 10f
Cw_dout10 dout10 vssa 10f
Cw_dout11 dout11 vssa 10f
Cw_dout12 dout12 vssa 10f
Cw_dout13 dout13 vssa 10f
Cw_dout14 dout14 vssa 10f
* the logic's input gates, about 2 fF each, and its clock, enable and reset inputs
Cin_dout0 dout0 vssa 2f
Cin_dout1 dout1 vssa 2f
Cin_dout2 dout2 vssa 2f
Cin_dout3 dout3 vssa 2f
Cin_dout4 dout4 vssa 2f
Cin_dout5 dout5 vssa 2f
Cin_dout6 dout6 vssa 2f
Cin_dout7 dout7 vssa 2f
Cin_dout8 dout8 vssa 2f
Cin_dout9 dout9 vssa 2f
Cin_dout10 dout10 vssa 2f
Cin_dout11 dout11 vssa 2f
Cin_dout12 dout12 vssa 2f
Cin_dout13 dout13 vssa 2f
Cin_dout14 dout14 vssa 2f
Cin_ckq ckq vssa 2f
Cin_rst_n rst_n vssa 2f
Cw_dwa_en dwa_en vssa 10f
Cw_sel0 sel0 vssa 10f
Cw_sel1 sel1 vssa 10f
Cw_sel2 sel2 vssa 10f
Cw_sel3 sel3 vssa 10f
Cw_sel4 sel4 vssa 10f
Cw_sel5 sel5 vssa 10f
Cw_sel6 sel6 vssa 10f
Cw_sel7 sel7 vssa 10f
Cw_sel8 sel8 vssa 10f
Cw_sel9 sel9 vssa 10f
Cw_sel10 sel10 vssa 10f
Cw_sel11 sel11 vssa 10f
Cw_sel12 sel12 vssa 10f
Cw_sel13 sel13 vssa 10f
Cw_sel14 sel14 vssa 10f
.ends modulator
