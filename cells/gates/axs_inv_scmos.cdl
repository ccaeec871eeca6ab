* ----------------------------------------------------------------------
* axs_inv_scmos.cdl    SCMOS inverter, a gate of the adders and DCVSPG cells
* ----------------------------------------------------------------------

.SUBCKT axs_inv_scmos A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS
