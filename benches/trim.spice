Loaded loop filter, small-signal response for the trim search
.param code=7
.param tb3={floor(code/8)} tb2={floor(code/4)-2*floor(code/8)} tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}

* Blocks that the configuration does not draw come from their schematics. ngspice keeps the
* first definition of a subcircuit, so a cell of the configuration's netlist, drawn or not,
* takes precedence over these copies.
.include $ROOT/circuits/captrim.spice
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/dac_unit.spice
.include $ROOT/circuits/comparator.spice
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
Vref vref_s 0 0.4
Rref vref_s vref 1k
Cref vref 0 10p

* static clocks, reset held: the DAC in its reset pattern, 8 units on
Vsel sel 0 0
Vckd ckd_s 0 {vddd}
Rckd ckd_s ckd 50
Vrst rst_n 0 0
Vckq ckq_s 0 0
Rckq ckq_s ckq 50

* Start the DAC's master latches in the state that sel = 0 leaves. Without it each master sits
* at its metastable point along the supply ramp, and at ss_cold all fifteen fall at once near
* vdda = 0.78 V, which costs gmin stepping, source stepping and a transient operating point.
.nodeset v(xdac.xu0.xcell.m)=0 v(xdac.xu0.xcell.mf)={vddd}
.nodeset v(xdac.xu1.xcell.m)=0 v(xdac.xu1.xcell.mf)={vddd}
.nodeset v(xdac.xu2.xcell.m)=0 v(xdac.xu2.xcell.mf)={vddd}
.nodeset v(xdac.xu3.xcell.m)=0 v(xdac.xu3.xcell.mf)={vddd}
.nodeset v(xdac.xu4.xcell.m)=0 v(xdac.xu4.xcell.mf)={vddd}
.nodeset v(xdac.xu5.xcell.m)=0 v(xdac.xu5.xcell.mf)={vddd}
.nodeset v(xdac.xu6.xcell.m)=0 v(xdac.xu6.xcell.mf)={vddd}
.nodeset v(xdac.xu7.xcell.m)=0 v(xdac.xu7.xcell.mf)={vddd}
.nodeset v(xdac.xu8.xcell.m)=0 v(xdac.xu8.xcell.mf)={vddd}
.nodeset v(xdac.xu9.xcell.m)=0 v(xdac.xu9.xcell.mf)={vddd}
.nodeset v(xdac.xu10.xcell.m)=0 v(xdac.xu10.xcell.mf)={vddd}
.nodeset v(xdac.xu11.xcell.m)=0 v(xdac.xu11.xcell.mf)={vddd}
.nodeset v(xdac.xu12.xcell.m)=0 v(xdac.xu12.xcell.mf)={vddd}
.nodeset v(xdac.xu13.xcell.m)=0 v(xdac.xu13.xcell.mf)={vddd}
.nodeset v(xdac.xu14.xcell.m)=0 v(xdac.xu14.xcell.mf)={vddd}

* input through the source impedance, centred on vcmi
Ecm cm 0 vcmi 0 1
Rip cm vip 100
Rin cm vin 100

* blocks
Xbias vref ibn ibdac ibeld ibflash vcmo vcmi vdda 0 bias
Xsab vip vin vgp vgn outp outn t3 t2 t1 t0 vcmo ibn vdda 0 sab
Xdac sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel ckd rst_n dacp dacn eldp eldn ibdac ibeld vdda vddd 0 dac
Vmdacp dacp vgp 0
Vmdacn dacn vgn 0
XRSP outp qp 0 rppd w=1u l=15.4u b=0
XRSN outn qn 0 rppd w=1u l=15.4u b=0
Vmeldp eldp qp 0
Vmeldn eldn qn 0
Xflash qp qn ckq ibflash vcmo d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdda vddd 0 flash

* unit current injection, bench only: 1 A into the positive node and out of the negative one
Iinjdac vgn vgp dc 0 ac 1
Iinjeld qn qp dc 0 ac 0

* DC servo, bench only: it balances the outputs in the operating point against the DAC's odd
* unit, and its 1e9 s time constant takes it out of every ac frequency
Esense esense 0 outp outn 1
Rservo esense servo 1e9
Cservo servo 0 1
Gservop vgp 0 servo 0 1m
Gservon 0 vgn servo 0 1m

.end
