* ----------------------------------------------------------------------
* axs_fa_dcvsl_1_n074p081l100.cdl    DCVSL full adder sized for a generator test
* ----------------------------------------------------------------------

* Every gate with NMOS and loads at the wide and long end.
.include axs_and2_dcvsl_1_n074p081l100.cdl

.SUBCKT axs_fa_dcvsl_1_n074p081l100 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
XP A A_N B B_N P P_N VDD VSS axs_and2_dcvsl_1_n074p081l100
XQ A_N A B_N B Q_N Q VDD VSS axs_and2_dcvsl_1_n074p081l100
XR CI CI_N Q Q_N R R_N VDD VSS axs_and2_dcvsl_1_n074p081l100
XCO R_N R P_N P CO_N CO VDD VSS axs_and2_dcvsl_1_n074p081l100
XT CI CI_N P P_N T T_N VDD VSS axs_and2_dcvsl_1_n074p081l100
XU CI_N CI Q_N Q U_N U VDD VSS axs_and2_dcvsl_1_n074p081l100
XV CO_N CO U U_N V V_N VDD VSS axs_and2_dcvsl_1_n074p081l100
XS T_N T V_N V S_N S VDD VSS axs_and2_dcvsl_1_n074p081l100
.ENDS
