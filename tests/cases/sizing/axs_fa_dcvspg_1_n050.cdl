* ----------------------------------------------------------------------
* axs_fa_dcvspg_1_n050.cdl    DCVSPG full adder sized for a generator test
* ----------------------------------------------------------------------

* Every gate at NMOS 0.50 um.
.include gates/axs_and2_dcvspg_n050.cdl
.include ../../../cells/gates/axs_inv_scmos.cdl

.SUBCKT axs_fa_dcvspg_1_n050 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
XIA A_N IA VDD VSS axs_inv_scmos
XIA_N A IA_N VDD VSS axs_inv_scmos
XIB B_N IB VDD VSS axs_inv_scmos
XIB_N B IB_N VDD VSS axs_inv_scmos
XICI CI_N ICI VDD VSS axs_inv_scmos
XICI_N CI ICI_N VDD VSS axs_inv_scmos
XP IA IA_N IB IB_N P P_N VDD VSS axs_and2_dcvspg_n050
XQ IA_N IA IB_N IB Q_N Q VDD VSS axs_and2_dcvspg_n050
XR ICI ICI_N Q Q_N R R_N VDD VSS axs_and2_dcvspg_n050
XCO R_N R P_N P CO_N CO VDD VSS axs_and2_dcvspg_n050
XT ICI ICI_N P P_N T T_N VDD VSS axs_and2_dcvspg_n050
XU ICI_N ICI Q_N Q U_N U VDD VSS axs_and2_dcvspg_n050
XV CO_N CO U U_N V V_N VDD VSS axs_and2_dcvspg_n050
XS T_N T V_N V S_N S VDD VSS axs_and2_dcvspg_n050
.ENDS
