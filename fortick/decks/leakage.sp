* fortick leakage: $title
* ------------------------------------------------------------------------------
* leakage.sp   Leakage operating points from the set states
* ------------------------------------------------------------------------------
.lib "$models" $process
.include "$netlist"
.temp $temp

* Leakage at 25 C is tens of picowatts, which the default gmin of 1e-12 swamps
.option gmin=1e-15 abstol=1e-16

vgnd VGND 0 0

* one supply, static inputs and one copy a state, each started from its set state
$body

* a two-point sweep of an unconnected source gives the operating point to .meas
vsweep sweep 0 0
.dc vsweep 0 1 1

* node voltages and supply current of each copy
$measures
.end
