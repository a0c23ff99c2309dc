* fortick input energy: $title
* ------------------------------------------------------------------------------
* energy.sp   Supply energy of each input event at one slew
* ------------------------------------------------------------------------------
.lib "$models" $process
.include "$netlist"
.temp $temp

* supplies
vpwr VPWR 0 $vdd
vgnd VGND 0 0

* sources, the copy and its output load
$body

* breakpoints closer than this count as reached
.option minbreak=$min_break
.tran $step $stop 0 $max_step

* measures
$measures
.end
