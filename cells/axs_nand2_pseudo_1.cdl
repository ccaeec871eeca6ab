* ----------------------------------------------------------------------
* axs_nand2_pseudo_1.cdl    Pseudo-NMOS 2-input NAND
* ----------------------------------------------------------------------

* The load has its gate on VSS, so it always conducts. It keeps W at the
* narrow end and takes L = 1.00 um, because the low level must stay within
* 10% of VDD at every corner: at L = 0.13 um no load width does that, and
* 0.30/0.50 um still gave 10.7% at sf 1.08 V 125 C.
.SUBCKT axs_nand2_pseudo_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y VSS VDD VDD sg13_lv_pmos W=0.30u L=1.00u
.ENDS
