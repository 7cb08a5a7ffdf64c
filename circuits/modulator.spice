* Modulator top

.subckt modulator vip vin clk rst_n vref t3 t2 t1 t0 dout0 dout1 dout2 dout3 dout4 dout5 dout6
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

* feedback and ELD DAC, one flip-flop a unit, latched on the falling clock edge
Xdac dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 ckd rst_n vgp vgn qp qn ibdac ibeld vdda vddd vssa dac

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
.ends modulator
