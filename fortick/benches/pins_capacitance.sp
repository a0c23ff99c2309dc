* fortick pins bench, capacitance: $title
* ------------------------------------------------------------------------------
* pins_capacitance.sp   Pin capacitance from a constant current between thresholds
* ------------------------------------------------------------------------------
.include "$header"
.include "$netlist"
.option abstol=1e-15

* supplies
vpwr vpwr 0 $vdd
vgnd vgnd 0 0

* input sources, the measured pin's hold and current drive, the cell
$body

* breakpoints closer than this count as reached
.option minbreak=$min_break
.tran $step $stop 0 $max_step

* threshold crossings of each edge
$measures
.end
