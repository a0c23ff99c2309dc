* fortick leakage states: $title
* ------------------------------------------------------------------------------
* leakage_state.sp   Sets each leakage state and reports its nodes
* ------------------------------------------------------------------------------
.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=1e-15

vgnd VGND 0 0

* one supply, one set of sources and one copy a state
$body

* breakpoints closer than this count as reached
.option minbreak=$min_break
.tran $step $stop 0 $max_step

* node voltages of each copy once its state is set
$measures
.end
