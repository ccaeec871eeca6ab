* ----------------------------------------------------------------------
* axs_and2_dcvspg_1.cdl    DCVSPG 2-input AND/NAND with input inverters
* ----------------------------------------------------------------------

.include gates/axs_and2_dcvspg.cdl
.include gates/axs_inv_scmos.cdl

* The pass network draws its output charge from the nets at its sources.
* Each pin therefore drives only an inverter, so that a pin is a plain gate
* load and the cell's own inverters carry the output load, as its Liberty
* assumes. An inverter makes the rail opposite to its pin (A_N gives IA).
.SUBCKT axs_and2_dcvspg_1 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
XIA A_N IA VDD VSS axs_inv_scmos
XIA_N A IA_N VDD VSS axs_inv_scmos
XIB B_N IB VDD VSS axs_inv_scmos
XIB_N B IB_N VDD VSS axs_inv_scmos
XG IA IA_N IB IB_N X Y VDD VSS axs_and2_dcvspg
.ENDS
