* ----------------------------------------------------------------------
* axs_and2_dcvspg.cdl    DCVSPG AND/NAND pass network, a gate
* ----------------------------------------------------------------------

* B passes A to X and A_N to Y; B_N passes B to X and B_N to Y. The
* cross-coupled loads restore the high level that an NMOS passes at a
* threshold below VDD, and take L = 0.30 um, as in the DCVSL gate, so that
* the pass devices win the contention at the slow corner.
.SUBCKT axs_and2_dcvspg A A_N B B_N X Y VDD VSS
*.PININFO A:I A_N:I B:I B_N:I X:O Y:O VDD:B VSS:B
MN0 X B A VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 X B_N B VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 Y B A_N VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 Y B_N B_N VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 X Y VDD VDD sg13_lv_pmos W=0.30u L=0.30u
MP1 Y X VDD VDD sg13_lv_pmos W=0.30u L=0.30u
.ENDS
