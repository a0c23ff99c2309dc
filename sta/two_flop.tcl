# ------------------------------------------------------------------------------
# two_flop.tcl   Setup, hold and pulse width of two dfxtp_4
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

proc setting {name default} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return $default
}

proc number_setting {name default} {
    set value [setting $name $default]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# OpenSTA only warns about a malformed table or an unknown cell and goes on with
# part of the design, so a reading step that prints a warning fails here.
proc strictly {args} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $args} message]
    set log [sta::redirect_string_end]
    puts -nonewline $log
    if {$failed} {
        error $message
    }
    if {[regexp -line {^Warning} $log]} {
        error "[lindex $args 0] printed warnings"
    }
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc check_two_flop {} {
    # The Liberty file is named by the environment variable TWO_FLOP_LIBERTY.
    if {![info exists ::env(TWO_FLOP_LIBERTY)]} {
        error "TWO_FLOP_LIBERTY names no Liberty file"
    }
    set liberty $::env(TWO_FLOP_LIBERTY)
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

# Exit with a status of its own, since sta without -exit returns 0 after an error.
if {[catch {check_two_flop} message]} {
    if {![string match "Error*" $message]} {
        set message "Error: $message"
    }
    puts $message
    exit 1
}
exit 0
