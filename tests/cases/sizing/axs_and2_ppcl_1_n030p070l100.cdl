* ----------------------------------------------------------------------
* axs_and2_ppcl_1_n030p070l100.cdl    PPCL AND/NAND sized for a generator test
* ----------------------------------------------------------------------

* NMOS at the narrow end with the widest load they leave room for, and the longest load.
.SUBCKT axs_and2_ppcl_1_n030p070l100 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
MN0 X A_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 X B_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 Y A n2 VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 n2 B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 X A n1 VSS sg13_lv_nmos W=0.30u L=0.13u
MN5 n1 B VDD VSS sg13_lv_nmos W=0.30u L=0.13u
MN6 Y A_N VDD VSS sg13_lv_nmos W=0.30u L=0.13u
MN7 Y B_N VDD VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 X Y VDD VDD sg13_lv_pmos W=0.70u L=1.00u
MP1 Y X VDD VDD sg13_lv_pmos W=0.70u L=1.00u
.ENDS
