* ----------------------------------------------------------------------
* axs_nand2_scmos_1_n060p060.cdl    SCMOS NAND2 sized for a generator test
* ----------------------------------------------------------------------

* A balanced sizing in the middle of both ranges.
.SUBCKT axs_nand2_scmos_1_n060p060 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.60u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MP1 Y B VDD VDD sg13_lv_pmos W=0.60u L=0.13u
.ENDS
