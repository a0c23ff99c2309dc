* fortick delay and slew: $title
* ------------------------------------------------------------------------------
* delay.sp   Clock to output delay and slew at one input slew
* ------------------------------------------------------------------------------
.lib "$models" $process
.include "$netlist"
.temp $temp

* supplies
vpwr VPWR 0 $vdd
vgnd VGND 0 0

* sources, copies and loads
$body

* breakpoints closer than this count as reached
.option minbreak=$min_break
.tran $step $stop 0 $max_step

* measures
$measures
.end
