* ----------------------------------------------------------------------
* axs_fa_scmos_1_n045.cdl    SCMOS full adder sized for a generator test
* ----------------------------------------------------------------------

* Its NAND2 at NMOS 0.45 um, which drew M1.b faults before the generators followed the devices.
.include axs_nand2_scmos_1_n045.cdl
.include ../../../cells/gates/axs_nor2_scmos.cdl
.include ../../../cells/gates/axs_inv_scmos.cdl

.SUBCKT axs_fa_scmos_1_n045 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
XPN A B P_N VDD VSS axs_nand2_scmos_1_n045
XQN A B Q_N VDD VSS axs_nor2_scmos
XQ Q_N Q VDD VSS axs_inv_scmos
XP P_N P VDD VSS axs_inv_scmos
XRN CI Q R_N VDD VSS axs_nand2_scmos_1_n045
XCO R_N P_N CO VDD VSS axs_nand2_scmos_1_n045
XTN CI P T_N VDD VSS axs_nand2_scmos_1_n045
XUN CI Q U_N VDD VSS axs_nor2_scmos
XV CO U_N V VDD VSS axs_nor2_scmos
XVN V V_N VDD VSS axs_inv_scmos
XS T_N V_N S VDD VSS axs_nand2_scmos_1_n045
.ENDS
