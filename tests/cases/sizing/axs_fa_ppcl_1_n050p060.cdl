* ----------------------------------------------------------------------
* axs_fa_ppcl_1_n050p060.cdl    PPCL full adder sized for a generator test
* ----------------------------------------------------------------------

* Every gate at NMOS 0.50 um with 0.60/0.30 um loads.
.include axs_and2_ppcl_1_n050p060.cdl

.SUBCKT axs_fa_ppcl_1_n050p060 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
XP A A_N B B_N P P_N VDD VSS axs_and2_ppcl_1_n050p060
XQ A_N A B_N B Q_N Q VDD VSS axs_and2_ppcl_1_n050p060
XR CI CI_N Q Q_N R R_N VDD VSS axs_and2_ppcl_1_n050p060
XCO R_N R P_N P CO_N CO VDD VSS axs_and2_ppcl_1_n050p060
XT CI CI_N P P_N T T_N VDD VSS axs_and2_ppcl_1_n050p060
XU CI_N CI Q_N Q U_N U VDD VSS axs_and2_ppcl_1_n050p060
XV CO_N CO U U_N V V_N VDD VSS axs_and2_ppcl_1_n050p060
XS T_N T V_N V S_N S VDD VSS axs_and2_ppcl_1_n050p060
.ENDS
