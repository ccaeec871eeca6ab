* ----------------------------------------------------------------------
* axs_nand2_scmos_1_n045.cdl    SCMOS NAND2 sized for a generator test
* ----------------------------------------------------------------------

* NMOS at 0.45 um, which drew an M1.b fault before the generators followed the devices.
.SUBCKT axs_nand2_scmos_1_n045 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.45u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.45u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MP1 Y B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS
