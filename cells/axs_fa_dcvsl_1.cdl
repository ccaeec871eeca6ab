* ----------------------------------------------------------------------
* axs_fa_dcvsl_1.cdl    DCVSL full adder from eight AND/NAND gates
* ----------------------------------------------------------------------

.SUBCKT axs_fa_dcvsl_1_and2 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 X A_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 X B_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 X Y VDD VDD sg13_lv_pmos W=0.30u L=0.30u
MP1 Y X VDD VDD sg13_lv_pmos W=0.30u L=0.30u
.ENDS

* OR is the AND/NAND gate on swapped rails, so each function is one gate
.SUBCKT axs_fa_dcvsl_1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
XP A A_N B B_N P P_N VDD VSS axs_fa_dcvsl_1_and2
XQ A_N A B_N B Q_N Q VDD VSS axs_fa_dcvsl_1_and2
XR CI CI_N Q Q_N R R_N VDD VSS axs_fa_dcvsl_1_and2
XCO R_N R P_N P CO_N CO VDD VSS axs_fa_dcvsl_1_and2
XT CI CI_N P P_N T T_N VDD VSS axs_fa_dcvsl_1_and2
XU CI_N CI Q_N Q U_N U VDD VSS axs_fa_dcvsl_1_and2
XV CO_N CO U U_N V V_N VDD VSS axs_fa_dcvsl_1_and2
XS T_N T V_N V S_N S VDD VSS axs_fa_dcvsl_1_and2
.ENDS
