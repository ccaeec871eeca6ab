* ----------------------------------------------------------------------
* axs_inv_pseudo_n074p112l100.cdl    Pseudo-NMOS inverter sized for a generator test
* ----------------------------------------------------------------------

.SUBCKT axs_inv_pseudo_n074p112l100 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 Y VSS VDD VDD sg13_lv_pmos W=1.12u L=1.00u
.ENDS
