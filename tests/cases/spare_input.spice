* ------------------------------------------------------------------------------
* spare_input.spice   Inverter with an input that drives nothing
* ------------------------------------------------------------------------------

.subckt jigsaw_spare_inv Y A SPARE VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 VSS SPARE VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends
