* ----------------------------------------------------------------------
* axs_and2_ppcl_1.cdl    PPCL 2-input AND/NAND
* ----------------------------------------------------------------------

* Each output has an NMOS network to VSS and its complement from VDD, so an
* input drives two devices: A and B pass VDD to X and VSS to Y in series,
* A_N and B_N pass VSS to X and VDD to Y in parallel. An NMOS passes a high
* level a threshold below VDD, and the cross-coupled loads restore it. They
* take L = 0.30 um, as in the DCVSL gate, so that the pull-down wins the
* contention at the slow corner. n2 is the inner pass node of the series
* pull-down of Y, n1 that of the series push-up of X.
.SUBCKT axs_and2_ppcl_1 A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
MN0 X A_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 X B_N VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 Y A n2 VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 n2 B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 X A n1 VSS sg13_lv_nmos W=0.30u L=0.13u
MN5 n1 B VDD VSS sg13_lv_nmos W=0.30u L=0.13u
MN6 Y A_N VDD VSS sg13_lv_nmos W=0.30u L=0.13u
MN7 Y B_N VDD VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 X Y VDD VDD sg13_lv_pmos W=0.30u L=0.30u
MP1 Y X VDD VDD sg13_lv_pmos W=0.30u L=0.30u
.ENDS
