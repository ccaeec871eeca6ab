* ----------------------------------------------------------------------
* axs_nand2_scmos_1_n0685.cdl    SCMOS NAND2 sized for a generator test
* ----------------------------------------------------------------------

* An off-round width, at which contact rows once rounded into Cnt.b.
.SUBCKT axs_nand2_scmos_1_n0685 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.685u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.685u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.685u L=0.13u
MP1 Y B VDD VDD sg13_lv_pmos W=0.685u L=0.13u
.ENDS
