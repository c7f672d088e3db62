# ------------------------------------------------------------------------------
# map_regbank.tcl   Map designs/regbank.v onto the written flip-flop and latch
# ------------------------------------------------------------------------------
# Run from the project root: yosys -c sta/map_regbank.tcl
# Flip-flops and latches map onto the Liberty that jigsaw-corners wrote, and the
# combinational logic onto the kit's own Liberty, read where the kit keeps it.

yosys -import

set written [file join liberty slow_1p08V_125C]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_slow_1p08V_125C.lib]
set out [file join build mapped]
file mkdir $out

read_verilog -sv designs/regbank.v
synth -top regbank
dfflibmap -liberty [file join $written sg13g2_dfrbp_1.lib] \
          -liberty [file join $written sg13g2_dlhq_1.lib]
abc -liberty $kit
opt_clean
stat -liberty [file join $written sg13g2_dfrbp_1.lib] \
     -liberty [file join $written sg13g2_dlhq_1.lib] -liberty $kit
write_verilog -noattr [file join $out regbank.v]
