* ------------------------------------------------------------------------------
* mux_flop.spice   Rising-edge flip-flop behind a two-input mux
* ------------------------------------------------------------------------------

.subckt jigsaw_mxdff Q A0 A1 S CLK VDD VSS
* select and clock phases
XN0 selb S VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP0 selb S VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
XN1 clkb CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 clkb CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN2 clkbb clkb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 clkbb clkb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* inverting mux
XP3 net1 S VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP4 db A0 net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP5 net2 selb VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP6 db A1 net2 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN4 db A0 net3 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN3 net3 selb VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN6 db A1 net4 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN5 net4 S VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1

* master
XP7 net5 db VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP8 m clkbb net5 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN8 m clkb net6 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN7 net6 db VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN9 mb m VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP9 mb m VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP10 net7 mb VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP11 m clkb net7 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN11 m clkbb net8 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN10 net8 mb VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* slave
* The slave takes m, not mb, so no inverter sits between the two clocked
* stages and a data change inside the clock phase overlap cannot race through.
XP12 net9 m VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP13 sl clkb net9 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN13 sl clkbb net10 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN12 net10 m VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN14 slb sl VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP14 slb sl VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP15 net11 slb VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP16 sl clkbb net11 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN16 sl clkb net12 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN15 net12 slb VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* output
XN17 Q sl VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP17 Q sl VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
