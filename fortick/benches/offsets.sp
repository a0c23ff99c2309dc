* fortick offsets bench: $title
* ------------------------------------------------------------------------------
* offsets.sp   Fixed offsets of one kind, one copy an offset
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

* The transient starts from the control block. ngspice in batch mode runs a .tran line
* only after the block has ended, too late for wrdata, and a .tran line beside a run
* command simulates the deck twice.
.control
set wr_singlescale
set wr_vecnames
set numdgt=$digits
save $vectors
tran $step $stop 0 $max_step
wrdata $waves $vectors
.endc
.end
