* Modulator top

.subckt modulator vip vin clk rst_n vref t3 t2 t1 t0 dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 vcmi vdda vddd vssa

* references and clocks
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda vssa bias
Xclk clk ckq ckd vddd vssa clkgen

* loop filter
Xsab vip vin vgp vgn outp outn t3 t2 t1 t0 vcmo ibn vdda vssa sab

* quantizer sum
* R_S 4 kOhm: 27.8 uA a side from the ELD DAC at full scale gives 0.74 of the quantizer's range
XRSP outp qp vssa rppd w=1u l=15.4u b=0
* same as XRSP
XRSN outn qn vssa rppd w=1u l=15.4u b=0

* quantizer
Xflash qp qn ckq ibflash vcmo dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 vdda vddd vssa flash

* feedback and ELD DACs, both latched on the falling clock edge
Xdac dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 ckd rst_n vgp vgn ibdac vdda vddd vssa dac
Xeld dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 ckd rst_n qp qn ibeld vdda vddd vssa eld_dac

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
