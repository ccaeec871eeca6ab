* ----------------------------------------------------------------------
* axs_fa_scmos_1_n074p112.cdl    SCMOS full adder sized for a generator test
* ----------------------------------------------------------------------

* Every gate at the wide end of both ranges.
.include axs_nand2_scmos_1_n074p112.cdl
.include gates/axs_nor2_scmos_n074p112.cdl
.include gates/axs_inv_scmos_n074p112.cdl

.SUBCKT axs_fa_scmos_1_n074p112 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
XPN A B P_N VDD VSS axs_nand2_scmos_1_n074p112
XQN A B Q_N VDD VSS axs_nor2_scmos_n074p112
XQ Q_N Q VDD VSS axs_inv_scmos_n074p112
XP P_N P VDD VSS axs_inv_scmos_n074p112
XRN CI Q R_N VDD VSS axs_nand2_scmos_1_n074p112
XCO R_N P_N CO VDD VSS axs_nand2_scmos_1_n074p112
XTN CI P T_N VDD VSS axs_nand2_scmos_1_n074p112
XUN CI Q U_N VDD VSS axs_nor2_scmos_n074p112
XV CO U_N V VDD VSS axs_nor2_scmos_n074p112
XVN V V_N VDD VSS axs_inv_scmos_n074p112
XS T_N V_N S VDD VSS axs_nand2_scmos_1_n074p112
.ENDS
