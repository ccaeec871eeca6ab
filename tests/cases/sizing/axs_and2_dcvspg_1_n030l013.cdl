* ----------------------------------------------------------------------
* axs_and2_dcvspg_1_n030l013.cdl    DCVSPG AND/NAND sized for a generator test
* ----------------------------------------------------------------------

* Every range at its narrow or short end.
.include gates/axs_and2_dcvspg_n030l013.cdl
.include ../../../cells/gates/axs_inv_scmos.cdl

.SUBCKT axs_and2_dcvspg_1_n030l013 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
XIA A_N IA VDD VSS axs_inv_scmos
XIA_N A IA_N VDD VSS axs_inv_scmos
XIB B_N IB VDD VSS axs_inv_scmos
XIB_N B IB_N VDD VSS axs_inv_scmos
XG IA IA_N IB IB_N X Y VDD VSS axs_and2_dcvspg_n030l013
.ENDS
