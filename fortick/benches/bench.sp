* fortick bench: $title
* ------------------------------------------------------------------------------
* bench.sp   One deck on signoff's corner and netlist
* ------------------------------------------------------------------------------
.include "$header"
.include "$netlist"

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
