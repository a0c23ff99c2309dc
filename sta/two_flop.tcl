# ------------------------------------------------------------------------------
# two_flop.tcl   Setup, hold and pulse width of two dfxtp_4
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] reading.tcl]

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc check_two_flop {} {
    set liberty [required_setting TWO_FLOP_LIBERTY "Liberty file"]
    set verilog [file join [file dirname [file normalize [info script]]] .. tests cases two_flop.v]

    # Times in ns and loads in pF, the library units
    set period     [number_setting TWO_FLOP_PERIOD     2.0]
    set clock_slew [number_setting TWO_FLOP_CLOCK_SLEW 0.1]
    set wire_load  [number_setting TWO_FLOP_WIRE_LOAD  0.0]

    # Design
    strictly read_liberty $liberty
    strictly read_verilog $verilog
    strictly link_design  two_flop

    # Clock and ports
    create_clock -name clk -period $period [get_ports clk]
    set_clock_transition $clock_slew [get_clocks clk]
    set_input_delay  0 -clock clk [get_ports d]
    set_output_delay 0 -clock clk [get_ports q]
    set_load $wire_load [get_nets middle]

    # Reports
    puts "Setup check at capture/D"
    report_checks -path_delay max -to capture/D -format full_clock_expanded -fields {slew cap} -digits 4

    puts "Hold check at capture/D"
    report_checks -path_delay min -to capture/D -format full_clock_expanded -fields {slew cap} -digits 4

    # Two pulse senses on each clock pin
    puts "Pulse width checks"
    set count [expr {2 * [llength [get_pins */CLK]]}]
    report_check_types -min_pulse_width -verbose -digits 4 -max_count $count
}

run_checked check_two_flop
