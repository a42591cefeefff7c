* DRAT read deck: $title
.lib "$models" $section
.include "$netlist"
.temp $temperature
.option klu $options

* Supplies
Vpower $power 0 $vdd
Vground $ground 0 0

* Macro
$instance

* Clock, command and address sources
$sources

* Output loads
$loads

* Stored data of the kept rows
$storage

* Measurements
$measures

$tran
.control
set num_threads=1
save $saved
run
quit
.endc
.end
