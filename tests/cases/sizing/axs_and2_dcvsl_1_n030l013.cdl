* ----------------------------------------------------------------------
* axs_and2_dcvsl_1_n030l013.cdl    DCVSL AND/NAND sized for a generator test
* ----------------------------------------------------------------------

* Every range at its narrow or short end.
.SUBCKT axs_and2_dcvsl_1_n030l013 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 X A_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 X B_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 X Y VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP1 Y X VDD VDD sg13_lv_pmos W=0.30u L=0.13u
.ENDS
