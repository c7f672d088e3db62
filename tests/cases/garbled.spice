* ------------------------------------------------------------------------------
* garbled.spice   Inverter next to a truncated subcircuit
* ------------------------------------------------------------------------------

.subckt jigsaw_plain_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt jigsaw_cut_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=
XN0 Y A VSS VSS sg13_lv_nm
