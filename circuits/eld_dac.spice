* ELD DAC

.subckt eld_dac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 ckd rst_n qp qn ib vdda vddd vssa

* sink mirror reference
* 16 fingers against 3 in each unit: 1.875 uA a unit from 10 uA
XMKR ib ib vssa vssa sg13_lv_nmos w=11.2u l=10u ng=16 as=2.338p ad=2.128p ps=19.28u pd=17.28u

* source mirror reference
* same fingers as the sink reference: 10 uA into the PMOS diode
XMKP pb ib vssa vssa sg13_lv_nmos w=11.2u l=10u ng=16 as=2.338p ad=2.128p ps=19.28u pd=17.28u
* 16 fingers against 3 in each unit, as on the sink side
XMSR pb pb vdda vdda sg13_lv_pmos w=56.0u l=10u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u

* clock phases and reset, shared by the units
* 1u / 2u: each phase drives 30 gates and the wire across the array
XMCKNN ckn ckd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCKNP ckn ckd vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as XMCKNN
XMCKPN ckp ckn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as XMCKNP
XMCKPP ckp ckn vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrst rst_n rst vddd vssa dac_inv
Cw_ckn ckn vssa 15f
Cw_ckp ckp vssa 15f

* units, bit 1 in reset on even units and 0 on odd ones
Xu0 sel0 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu1 sel1 rst_n vssa ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu2 sel2 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu3 sel3 rst_n vssa ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu4 sel4 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu5 sel5 rst_n vssa ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu6 sel6 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu7 sel7 rst_n vssa ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu8 sel8 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu9 sel9 rst_n vssa ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu10 sel10 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu11 sel11 rst_n vssa ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu12 sel12 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu13 sel13 rst_n vssa ckn ckp qp qn pb ib vdda vddd vssa dac_unit
Xu14 sel14 vddd rst ckn ckp qp qn pb ib vdda vddd vssa dac_unit

* wire estimates
Cw_sel0 sel0 vssa 3f
Cw_sel1 sel1 vssa 3f
Cw_sel2 sel2 vssa 3f
Cw_sel3 sel3 vssa 3f
Cw_sel4 sel4 vssa 3f
Cw_sel5 sel5 vssa 3f
Cw_sel6 sel6 vssa 3f
Cw_sel7 sel7 vssa 3f
Cw_sel8 sel8 vssa 3f
Cw_sel9 sel9 vssa 3f
Cw_sel10 sel10 vssa 3f
Cw_sel11 sel11 vssa 3f
Cw_sel12 sel12 vssa 3f
Cw_sel13 sel13 vssa 3f
Cw_sel14 sel14 vssa 3f
Cw_ckd ckd vssa 10f
Cw_rst_n rst_n vssa 10f
Cw_qp qp vssa 20f
Cw_qn qn vssa 20f
Cw_ib ib vssa 10f

.ends
