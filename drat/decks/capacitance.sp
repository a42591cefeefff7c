* DRAT capacitance deck: $title
.lib "$models" $section
.include "$netlist"
.temp $temperature
.option klu method=gear

* Supplies
Vpower $power 0 $vdd
Vground $ground 0 0

* Macro
$instance

* Input sources
$sources

* Stored data of the kept rows
$storage

* Measurements
$measures

$analysis
.control
set num_threads=1
save $saved
run
$results
quit
.endc
.end
