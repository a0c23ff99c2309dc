* fortick pins bench, leakage: $title
* ------------------------------------------------------------------------------
* pins_leakage.sp   Supply current of one held state, decade by decade
* ------------------------------------------------------------------------------
.include "$header"
.include "$netlist"

* Leakage at 25 C is tens of picowatts, which the default gmin of 1e-12 swamps
.option gmin=1e-15 abstol=1e-16

* The trapezoidal rule rings on stack nodes once the steps reach milliseconds, by
* microamps about a mean that sits 10% off the settled current; Gear steps damp it.
.option method=gear

* supplies
vpwr vpwr 0 $vdd
vgnd vgnd 0 0

* state sequence and the cell
$body

* breakpoints closer than this count as reached
.option minbreak=$min_break
.tran $step $stop 0 $max_step

* supply current over each decade and the outputs at the end
$measures
.end
