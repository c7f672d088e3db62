* Hand-written stacks for the corner classes: a three-high NAND, a transmission
* gate with its output inverter, and a device alone (an inverter)

.subckt stack_nand3 Y A B C VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 n1 B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n2 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt stack_pass Y A G GN VDD VSS
XP0 mid GN A VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 mid G A VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Y mid VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2 m=1
XN1 Y mid VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=2 m=1
.ends

.subckt stack_alone Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt stack_ring Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 r1 A r2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 r2 B r1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
