* $title
.lib $models $section
.include "$netlist"
.temp $temperature
.option $options

* supplies
vvdd VDD 0 $vdd
vvss VSS 0 0

* input ramps
$drivers

* design, ideal wires
$instances

* output loads
$loads

.control
set num_threads=1
tran $step $stop 0 $max_step
write $raw $vectors
quit
.endc
.end
