* ----------------------------------------------------------------------
* axs_and2_dcvspg_1_n074p039l100.cdl    DCVSPG AND/NAND sized for a generator test
* ----------------------------------------------------------------------

* NMOS at the wide end with the widest load it leaves room for, and the longest load.
.include gates/axs_and2_dcvspg_n074p039l100.cdl
.include ../../../cells/gates/axs_inv_scmos.cdl

.SUBCKT axs_and2_dcvspg_1_n074p039l100 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
XIA A_N IA VDD VSS axs_inv_scmos
XIA_N A IA_N VDD VSS axs_inv_scmos
XIB B_N IB VDD VSS axs_inv_scmos
XIB_N B IB_N VDD VSS axs_inv_scmos
XG IA IA_N IB IB_N X Y VDD VSS axs_and2_dcvspg_n074p039l100
.ENDS
