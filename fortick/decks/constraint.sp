* fortick constraints: $title
* ------------------------------------------------------------------------------
* constraint.sp   Lockstep trials of one slew pair, one copy a search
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
