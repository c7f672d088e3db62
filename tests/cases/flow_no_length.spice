* ------------------------------------------------------------------------------
* flow_no_length.spice   Kit flip-flop with a transistor lacking l=
* ------------------------------------------------------------------------------

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN10 net5 clkneg net12 VSS sg13_lv_nmos w=420.00n ng=1 m=1
XN14 Q_N net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
