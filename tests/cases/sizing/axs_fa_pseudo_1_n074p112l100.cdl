* ----------------------------------------------------------------------
* axs_fa_pseudo_1_n074p112l100.cdl    Pseudo-NMOS full adder sized for a generator test
* ----------------------------------------------------------------------

* Every gate with NMOS and load at the wide and long end.
.include axs_nand2_pseudo_1_n074p112l100.cdl
.include gates/axs_nor2_pseudo_n074p112l100.cdl
.include gates/axs_inv_pseudo_n074p112l100.cdl

.SUBCKT axs_fa_pseudo_1_n074p112l100 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
XPN A B P_N VDD VSS axs_nand2_pseudo_1_n074p112l100
XQN A B Q_N VDD VSS axs_nor2_pseudo_n074p112l100
XQ Q_N Q VDD VSS axs_inv_pseudo_n074p112l100
XP P_N P VDD VSS axs_inv_pseudo_n074p112l100
XRN CI Q R_N VDD VSS axs_nand2_pseudo_1_n074p112l100
XCO R_N P_N CO VDD VSS axs_nand2_pseudo_1_n074p112l100
XTN CI P T_N VDD VSS axs_nand2_pseudo_1_n074p112l100
XUN CI Q U_N VDD VSS axs_nor2_pseudo_n074p112l100
XV CO U_N V VDD VSS axs_nor2_pseudo_n074p112l100
XVN V V_N VDD VSS axs_inv_pseudo_n074p112l100
XS T_N V_N S VDD VSS axs_nand2_pseudo_1_n074p112l100
.ENDS
