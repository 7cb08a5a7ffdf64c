* DAC unit cell

* inverter
.subckt dac_inv a y vdd vss
* W = 0.6u: about twice the NMOS for equal edges
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* W = 0.3u, L = 0.13u: minimum logic device
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* two-input NAND
.subckt dac_nand2 a b y vdd vss
* W = 0.6u: pull-up as in the inverter
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* W = 0.6u: pull-up as in the inverter
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* W = 0.6u: two in series
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* W = 0.6u: two in series
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

* two-input NOR
.subckt dac_nor2 a b y vdd vss
* W = 1.2u: two in series
XMPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* W = 1.2u: two in series
XMPB y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* W = 0.3u: minimum logic device
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* W = 0.3u: minimum logic device
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* transmission gate, on while en is high
.subckt dac_tgate a y en enb vdd vss
* W = 0.3u: minimum logic device
XMN a en y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* W = 0.3u: minimum, the NMOS carries the low half
XMP a enb y vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

.subckt dac_unit sel ckd setn rstn outp outn pb nb vdda vddd vssa

* local clock phases
Xckn ckd ckn vddd vssa dac_inv
Xckp ckn ckp vddd vssa dac_inv

* master latch, transparent while ckd is low
Xtm1 sel m1 ckn ckp vddd vssa dac_tgate
Xmb m1 rstn mb vddd vssa dac_nand2
Xmfb mb setn mfb vddd vssa dac_nand2
Xtm2 mfb m1 ckp ckn vddd vssa dac_tgate

* slave latch, transparent while ckd is high
Xts1 mb s1 ckp ckn vddd vssa dac_tgate
Xq s1 setn bit vddd vssa dac_nand2
Xsfb bit rstn sfb vddd vssa dac_nand2
Xts2 sfb s1 ckn ckp vddd vssa dac_tgate
Xbitn bit bitn vddd vssa dac_inv

* NMOS switch drive, both high while the bit changes
Xgnp bitn gnn gnp vddd vssa dac_nand2
Xgnn bit gnp gnn vddd vssa dac_nand2

* PMOS switch drive, both low while the bit changes
Xgpn bit gpp gpn vddd vssa dac_nor2
Xgpp bitn gpn gpp vddd vssa dac_nor2

* current source and steering
* W = 3 x 3.5u, L = 10u: flicker goes as 1/L^2, and 0.2 V of headroom at the ELD DAC's top
XMS ps pb vdda vdda sg13_lv_pmos w=10.5u l=10u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u
* W = 1u, L = 0.13u: a few mV of drop, small charge
XSPP outp gpp ps vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W = 1u, L = 0.13u: a few mV of drop, small charge
XSPN outn gpn ps vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* current sink and steering
* W = 3 x 0.7u, L = 10u: flicker goes as 1/L^2, and gm/Id near 5 for thermal noise
XMK ns nb vssa vssa sg13_lv_nmos w=2.1u l=10u ng=3 as=0.504p ad=0.504p ps=4.24u pd=4.24u
* W = 0.5u, L = 0.13u: a few mV of drop, small charge
XSNP outp gnp ns vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* W = 0.5u, L = 0.13u: a few mV of drop, small charge
XSNN outn gnn ns vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
Cw_sel sel vssa 2f
Cw_ckd ckd vssa 3f
Cw_setn setn vssa 2f
Cw_rstn rstn vssa 2f
Cw_outp outp vssa 5f
Cw_outn outn vssa 5f
Cw_pb pb vssa 3f
Cw_nb nb vssa 3f

.ends
