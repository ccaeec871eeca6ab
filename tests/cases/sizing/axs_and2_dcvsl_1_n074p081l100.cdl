* ----------------------------------------------------------------------
* axs_and2_dcvsl_1_n074p081l100.cdl    DCVSL AND/NAND sized for a generator test
* ----------------------------------------------------------------------

* NMOS at the wide end with the widest load it leaves room for, and the longest load.
.SUBCKT axs_and2_dcvsl_1_n074p081l100 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 X A_N VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN3 X B_N VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 X Y VDD VDD sg13_lv_pmos W=0.81u L=1.00u
MP1 Y X VDD VDD sg13_lv_pmos W=0.81u L=1.00u
.ENDS
