* ------------------------------------------------------------------------------
* case_clash.spice   Inverter pair with nets differing in case
* ------------------------------------------------------------------------------

.subckt jigsaw_case_clash Y S VDD VSS
XP0 s S VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 s S VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 Y s VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 Y s VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
