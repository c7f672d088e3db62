* ------------------------------------------------------------------------------
* no_output.spice   NAND whose output stays inside the cell
* ------------------------------------------------------------------------------

.subckt jigsaw_no_output A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP1 net1 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN0 net1 A net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
