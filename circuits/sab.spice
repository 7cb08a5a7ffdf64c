* Self-coupled single-amplifier biquad

* Network: R1 in, C1 from the opposite output (negative feedback), R2 + C2 from
* the same-side output (positive feedback). C2 > C1 pulls back the pole that the
* OTA's finite UGB pushes into the left half plane.
.subckt sab_network vip vin vgp vgn outp outn t3 t2 t1 t0 vssa

* R1, 7.8 kOhm: sets k1 with C1 and the input full scale per DAC unit
XR1P vip vgp vssa rppd w=1u l=30u b=0
XR1N vin vgn vssa rppd w=1u l=30u b=0

* C1, 2.645 pF of nominal, 2.73 pF at code 7
XC1P outn vgp t3 t2 t1 t0 vssa captrim cnom=2.645p
XC1N outp vgn t3 t2 t1 t0 vssa captrim cnom=2.645p

* R2, 17.6 kOhm, and C2, 2.765 pF of nominal: the positive-feedback branch
XR2P outp xp vssa rppd w=1u l=67.9u b=0
XR2N outn xn vssa rppd w=1u l=67.9u b=0
XC2P xp vgp t3 t2 t1 t0 vssa captrim cnom=2.765p
XC2N xn vgn t3 t2 t1 t0 vssa captrim cnom=2.765p

.ends sab_network

* Biquad: the network around one OTA
.subckt sab vip vin vgp vgn outp outn t3 t2 t1 t0 vcmo ibn vdda vssa
Xnet vip vin vgp vgn outp outn t3 t2 t1 t0 vssa sab_network
Xota vgp vgn outp outn vcmo ibn t3 t2 t1 t0 vdda vssa ota
.ends sab
