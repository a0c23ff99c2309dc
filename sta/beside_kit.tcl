# ------------------------------------------------------------------------------
# beside_kit.tcl   Fortick's flop timed beside a kit inverter
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] reading.tcl]

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc report_beside_kit {} {
    set libraries [required_setting BESIDE_KIT_LIBERTY "Liberty files"]
    set verilog   [file join [file dirname [file normalize [info script]]] .. tests cases beside_kit.v]

    # Times in ns and loads in pF, the library units
    set clock_slew [number_setting BESIDE_KIT_CLOCK_SLEW 0.1]
    set port_load  [number_setting BESIDE_KIT_PORT_LOAD  0.01]

    # Libraries in the order given, then the design
    foreach liberty $libraries {
        strictly read_liberty $liberty
    }
    strictly read_verilog $verilog
    strictly link_design  beside_kit

    puts "Library cells"
    foreach instance {launch after} {
        puts "$instance [get_full_name [get_lib_cells -of_objects [get_cells $instance]]]"
    }

    create_clock -name clk -period 2.0 [get_ports clk]
    set_clock_transition $clock_slew [get_clocks clk]
    set_input_delay  0 -clock clk [get_ports d]
    set_output_delay 0 -clock clk [get_ports q]
    set_load $port_load [get_ports q]

    puts "Path to q"
    report_checks -to [get_ports q] -fields {slew cap} -digits 6
}

run_checked report_beside_kit
