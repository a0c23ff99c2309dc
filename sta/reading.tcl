# ------------------------------------------------------------------------------
# reading.tcl   Settings from the environment and strict reads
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

proc required_setting {name what} {
    if {![info exists ::env($name)]} {
        error "$name names no $what"
    }
    return $::env($name)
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
# Exit
# ------------------------------------------------------------------------------

# Runs a script's body and exits with a status of its own, since sta without -exit
# returns 0 after an error.
proc run_checked {body} {
    if {[catch {uplevel 1 $body} message]} {
        if {![string match "Error*" $message]} {
            set message "Error: $message"
        }
        puts $message
        exit 1
    }
    exit 0
}
