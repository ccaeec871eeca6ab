* ----------------------------------------------------------------------
* axs_nor2_pseudo.cdl    Pseudo-NMOS 2-input NOR, a gate of the full adder
* ----------------------------------------------------------------------

* The load is sized as in axs_nand2_pseudo_1 for the same low level.
.SUBCKT axs_nor2_pseudo A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 Y B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y VSS VDD VDD sg13_lv_pmos W=0.30u L=1.00u
.ENDS
