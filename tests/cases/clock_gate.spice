* ------------------------------------------------------------------------------
* clock_gate.spice   Clock gates with the test pin before or after the latch
* ------------------------------------------------------------------------------

.subckt jigsaw_cg_pre GCLK CLK EN TE VDD VSS
* clock phases
XN0 clkb CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 clkb CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 clkbb clkb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 clkbb clkb VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1

* enable or test
XP2 net1 TE VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP3 en_n EN net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN2 en_n TE VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN3 en_n EN VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1

* latch
XP4 en_n clkbb hold_n VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN4 hold_n clkb en_n VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN5 hold hold_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP5 hold hold_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP6 net2 hold VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP7 hold_n clkb net2 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN7 hold_n clkbb net3 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN6 net3 hold VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* gate
XP8 gclk_n hold VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP9 gclk_n CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN8 gclk_n hold net4 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN9 net4 CLK VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN10 GCLK gclk_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP10 GCLK gclk_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt jigsaw_cg_post GCLK CLK EN TE VDD VSS
* clock phases
XN0 clkb CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 clkb CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 clkbb clkb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 clkbb clkb VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1

* latch
XP2 net1 EN VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP3 hold_n clkbb net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN3 hold_n clkb net2 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN2 net2 EN VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN4 hold hold_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP4 hold hold_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP5 net3 hold VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP6 hold_n clkb net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN6 hold_n clkbb net4 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN5 net4 hold VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* gate with test
XP7 net5 TE VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP8 gclk_n hold net5 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP9 gclk_n CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN9 gclk_n CLK net6 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN7 net6 hold VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN8 net6 TE VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN10 GCLK gclk_n VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP10 GCLK gclk_n VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
