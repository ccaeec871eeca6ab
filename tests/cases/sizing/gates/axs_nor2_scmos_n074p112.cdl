* ----------------------------------------------------------------------
* axs_nor2_scmos_n074p112.cdl    SCMOS NOR2 sized for a generator test
* ----------------------------------------------------------------------

.SUBCKT axs_nor2_scmos_n074p112 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 Y B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 Y A p0 VDD sg13_lv_pmos W=1.12u L=0.13u
MP1 p0 B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
