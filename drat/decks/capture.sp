* DRAT capture deck: $title
.lib "$models" $section
.include "$netlist"
.temp $temperature
.option klu $options

* Supplies
Vpower $power 0 $vdd
Vground $ground 0 0

* Registers under test
$instance

* Clock and register input sources
$sources

* Register output samples
$measures

.tran $step $stop 0 $max_step
.control
set num_threads=1
save $saved
run
quit
.endc
.end
