* ----------------------------------------------------------------------
* axs_nand2_pseudo_1_n074p112l100.cdl    Pseudo-NMOS NAND2 sized for a generator test
* ----------------------------------------------------------------------

* Every range at its wide or long end, which leaves exactly two head rows between the NMOS and the load.
.SUBCKT axs_nand2_pseudo_1_n074p112l100 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 Y VSS VDD VDD sg13_lv_pmos W=1.12u L=1.00u
.ENDS
