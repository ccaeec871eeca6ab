* ----------------------------------------------------------------------
* axs_nand2_pseudo_1_n030p030l013.cdl    Pseudo-NMOS NAND2 sized for a generator test
* ----------------------------------------------------------------------

* Every range at its narrow or short end. The low level is far from VSS here, which a layout test ignores.
.SUBCKT axs_nand2_pseudo_1_n030p030l013 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y VSS VDD VDD sg13_lv_pmos W=0.30u L=0.13u
.ENDS
