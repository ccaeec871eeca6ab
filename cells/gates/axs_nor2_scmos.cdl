* ----------------------------------------------------------------------
* axs_nor2_scmos.cdl    SCMOS 2-input NOR, a gate of the full adder
* ----------------------------------------------------------------------

.SUBCKT axs_nor2_scmos A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 Y B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A p0 VDD sg13_lv_pmos W=0.90u L=0.13u
MP1 p0 B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS
