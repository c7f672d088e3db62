* $title
.lib $models $section
.include "$netlist"
.temp $temperature
.option $options

* supplies
vvdd VDD 0 $vdd
vvss VSS 0 0

* drivers
$drivers

* cell and loads
xdut $ports $cell
$loads

.control
set num_threads=1
tran $step $stop 0 $max_step
write $raw $vectors
quit
.endc
.end
