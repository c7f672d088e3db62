* Resistive dividers whose output settles at a set share of the input, for the stop tests
.subckt unit_divider_0p905 Y A VDD VSS
R1 A Y 95k
R2 Y VSS 905k
.ends
.subckt unit_divider_0p895 Y A VDD VSS
R1 A Y 105k
R2 Y VSS 895k
.ends
.subckt unit_divider_0p095 Y A VDD VSS
R1 A Y 905k
R2 Y VSS 95k
.ends
.subckt unit_divider_0p105 Y A VDD VSS
R1 A Y 895k
R2 Y VSS 105k
.ends
