* ------------------------------------------------------------------------------
* fall_flop_set.spice   Falling-edge flip-flop with active-low set
* ------------------------------------------------------------------------------

.subckt jigsaw_dffn_set Q Q_N D CLK_N SET_B VDD VSS
* clock phases
XN0 clkb CLK_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 clkb CLK_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 clkbb clkb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 clkbb clkb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* master input
XP2 net1 D VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP3 a clkb net1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN3 a clkbb net2 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN2 net2 D VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1

* master set
XP4 m a VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP5 m SET_B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN4 m a net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN5 net3 SET_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1

* master hold
XP6 net4 m VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP7 a clkbb net4 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN7 a clkb net5 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN6 net5 m VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* slave input
XP8 net6 m VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP9 b clkbb net6 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN9 b clkb net7 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN8 net7 m VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1

* slave set
XP10 s b VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP11 s SET_B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN10 s b net8 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN11 net8 SET_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1

* slave hold
XP12 net9 s VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP13 b clkb net9 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN13 b clkbb net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN12 net10 s VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* outputs
XN14 Q_N s VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP14 Q_N s VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN15 sb s VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP15 sb s VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN16 Q sb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP16 Q sb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
