* ----------------------------------------------------------------------
* axs_nand2_pseudo_1_n060.cdl    Pseudo-NMOS NAND2 sized for a generator test
* ----------------------------------------------------------------------

* NMOS at 0.60 um, two contact rows, under the library's own load.
.SUBCKT axs_nand2_pseudo_1_n060 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.60u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 Y VSS VDD VDD sg13_lv_pmos W=0.30u L=1.00u
.ENDS
