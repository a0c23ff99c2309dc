# ------------------------------------------------------------------------------
# reset_power.tcl   Power of one dfrtp_1 with D held high
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] reading.tcl]

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc report_reset_power {} {
    set liberty [required_setting RESET_POWER_LIBERTY "Liberty file"]
    set verilog [file join [file dirname [file normalize [info script]]] .. tests cases reset_power.v]

    # A 5 ns clock is 200 MHz; times in ns, the library unit
    set period     [number_setting RESET_POWER_PERIOD     5.0]
    set clock_slew [number_setting RESET_POWER_CLOCK_SLEW 0.1]
    set duty       [number_setting RESET_POWER_DUTY       1.0]

    # Design
    strictly read_liberty $liberty
    strictly read_verilog $verilog
    strictly link_design  reset_power

    # Clock, D held at 1 and RESET_B held high for a share of the time
    create_clock -name clk -period $period [get_ports clk]
    set_clock_transition $clock_slew [get_clocks clk]
    set_power_activity -input_ports d       -density 0 -duty 1
    set_power_activity -input_ports reset_b -density 0 -duty $duty

    puts "Power of r0"
    report_power -instances [get_cells r0] -digits 6
}

run_checked report_reset_power
