* ----------------------------------------------------------------------
* axs_fa_scmos_1.cdl    SCMOS full adder from NAND2, NOR2 and inverters
* ----------------------------------------------------------------------

.SUBCKT axs_fa_scmos_1_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MP1 Y B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS

.SUBCKT axs_fa_scmos_1_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 Y B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A p0 VDD sg13_lv_pmos W=0.90u L=0.13u
MP1 p0 B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS

.SUBCKT axs_fa_scmos_1_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS

* P = A&B, Q = A|B, R = Q&CI, CO = P|R, T = P&CI, U = Q|CI, V = !CO&U, S = T|V
.SUBCKT axs_fa_scmos_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
XPN A B P_N VDD VSS axs_fa_scmos_1_nand2
XQN A B Q_N VDD VSS axs_fa_scmos_1_nor2
XQ Q_N Q VDD VSS axs_fa_scmos_1_inv
XP P_N P VDD VSS axs_fa_scmos_1_inv
XRN CI Q R_N VDD VSS axs_fa_scmos_1_nand2
XCO R_N P_N CO VDD VSS axs_fa_scmos_1_nand2
XTN CI P T_N VDD VSS axs_fa_scmos_1_nand2
XUN CI Q U_N VDD VSS axs_fa_scmos_1_nor2
XV CO U_N V VDD VSS axs_fa_scmos_1_nor2
XVN V V_N VDD VSS axs_fa_scmos_1_inv
XS T_N V_N S VDD VSS axs_fa_scmos_1_nand2
.ENDS
