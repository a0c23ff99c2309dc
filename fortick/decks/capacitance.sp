* fortick pin capacitance: $title
* ------------------------------------------------------------------------------
* capacitance.sp   Pin capacitance between the slew thresholds
* ------------------------------------------------------------------------------
.lib "$models" $process
.include "$netlist"
.temp $temp
.option abstol=1e-15

* supplies
vpwr VPWR 0 $vdd
vgnd VGND 0 0

* sources and copies, one copy a pin
$body

* breakpoints closer than this count as reached
.option minbreak=$min_break
.tran $step $stop 0 $max_step

* charge, pin levels and output range of each measured edge
$measures
.end
