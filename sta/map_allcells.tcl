# ------------------------------------------------------------------------------
# map_allcells.tcl   Map designs/allcells.v onto every written cell
# ------------------------------------------------------------------------------
# Run from the project root: yosys -c sta/map_allcells.tcl
# Every written Liberty is read as cells, so that the instances in the design
# resolve to the written pins. A cell the design names but the project has not
# written stops the hierarchy pass with one error that names it.

yosys -import

set written [file join liberty slow_1p08V_125C]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_slow_1p08V_125C.lib]
set out [file join build mapped]
file mkdir $out

# Written cells
set liberty {}
foreach library [lsort [glob -nocomplain -directory $written *.lib]] {
    lappend liberty -liberty $library
    read_liberty -lib $library
}

# Synthesis and mapping
read_verilog -sv designs/allcells.v
synth -top allcells
dfflibmap {*}$liberty
abc -liberty $kit
opt_clean

# Area and netlist
stat {*}$liberty -liberty $kit
write_verilog -noattr [file join $out allcells.v]
