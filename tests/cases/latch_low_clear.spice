* ------------------------------------------------------------------------------
* latch_low_clear.spice   Low-enable latch with active-high clear
* ------------------------------------------------------------------------------

.subckt jigsaw_dllr_hc Q D GATE_N CLR VDD VSS
* enable phases
XN0 gn GATE_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 gn GATE_N VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 gnn gn VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 gnn gn VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1

* input stage
XP2 net1 D VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XP3 qint gnn net1 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
XN3 qint gn net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN2 net2 D VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1

* clear
XP4 net3 CLR VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP5 qx qint net3 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN4 qx qint VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN5 qx CLR VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1

* hold loop
XP6 net4 qx VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XP7 qint gn net4 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN7 qint gnn net5 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN6 net5 qx VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* output
XN8 qb qx VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP8 qb qx VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN9 Q qb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP9 Q qb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
