* ----------------------------------------------------------------------
* axs_fa_pseudo_1.cdl    Pseudo-NMOS full adder from NAND2, NOR2 and inverters
* ----------------------------------------------------------------------

.include axs_nand2_pseudo_1.cdl
.include gates/axs_nor2_pseudo.cdl
.include gates/axs_inv_pseudo.cdl

* P = A&B, Q = A|B, R = Q&CI, CO = P|R, T = P&CI, U = Q|CI, V = !CO&U, S = T|V
.SUBCKT axs_fa_pseudo_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
XPN A B P_N VDD VSS axs_nand2_pseudo_1
XQN A B Q_N VDD VSS axs_nor2_pseudo
XQ Q_N Q VDD VSS axs_inv_pseudo
XP P_N P VDD VSS axs_inv_pseudo
XRN CI Q R_N VDD VSS axs_nand2_pseudo_1
XCO R_N P_N CO VDD VSS axs_nand2_pseudo_1
XTN CI P T_N VDD VSS axs_nand2_pseudo_1
XUN CI Q U_N VDD VSS axs_nor2_pseudo
XV CO U_N V VDD VSS axs_nor2_pseudo
XVN V V_N VDD VSS axs_inv_pseudo
XS T_N V_N S VDD VSS axs_nand2_pseudo_1
.ENDS
