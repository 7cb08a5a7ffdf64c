* Binary capacitor trim bank
* C(code) = cnom * (0.77 + 0.03733 code): 0.77 to 1.33 of nominal in 15 steps of 3.7 %.
* The range covers the R x C spread and the OTA's share of the coefficient spread.
* The switches sit on terminal b, the virtual-ground or low-swing side, so their
* gates see the full vdda - 0.35 V of drive.
.subckt captrim a b t3 t2 t1 t0 vssa cnom=2.5p
.param side_fixed = {sqrt(0.77*cnom/1.5e-15)*1e-6}
.param side_unit = {sqrt(0.03733*cnom/1.5e-15)*1e-6}

* fixed part
XCF a b cap_cmim w={side_fixed} l={side_fixed}

* binary units, each a repeated unit cap
XC0 a n0 cap_cmim w={side_unit} l={side_unit}
XC1a a n1 cap_cmim w={side_unit} l={side_unit}
XC1b a n1 cap_cmim w={side_unit} l={side_unit}
XC2a a n2 cap_cmim w={side_unit} l={side_unit}
XC2b a n2 cap_cmim w={side_unit} l={side_unit}
XC2c a n2 cap_cmim w={side_unit} l={side_unit}
XC2d a n2 cap_cmim w={side_unit} l={side_unit}
XC3a a n3 cap_cmim w={side_unit} l={side_unit}
XC3b a n3 cap_cmim w={side_unit} l={side_unit}
XC3c a n3 cap_cmim w={side_unit} l={side_unit}
XC3d a n3 cap_cmim w={side_unit} l={side_unit}
XC3e a n3 cap_cmim w={side_unit} l={side_unit}
XC3f a n3 cap_cmim w={side_unit} l={side_unit}
XC3g a n3 cap_cmim w={side_unit} l={side_unit}
XC3h a n3 cap_cmim w={side_unit} l={side_unit}

* switches: W doubles with the bit so every branch has the same R*C (about 20 ps at 2.5 pF)
XM0 n0 t0 b vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM1 n1 t1 b vssa sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM2 n2 t2 b vssa sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u
XM3 n3 t3 b vssa sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.6u pd=15u

.ends captrim
