* fortick pin capacitance: $title
* ------------------------------------------------------------------------------
* capacitance.sp   Pin capacitance by charge over swing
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

* charge delivered by each pin source
$measures
.end
