# Shared post script helpers
lappend auto_path [file join [pwd] meas]
package require meas

# Columns of a wrdata file
proc waveform {name args} {
    global env
    set rows [meas::read_table [file join $env(SIGNOFF_DIR) $name]]
    set columns [list [meas::column $rows 0]]
    foreach index $args {
        lappend columns [meas::column $rows $index]
    }
    return $columns
}

# Period argument in seconds
proc period_argument {} {
    global argv argv0
    lassign $argv period
    if {[llength $argv] != 1 || ![string is double -strict $period] || $period <= 0} {
        error "[file tail $argv0]: bad period \"$argv\""
    }
    return $period
}

# Held over tracked amplitude, dB
proc held_to_tracked_db {name label} {
    lassign [waveform $name 1] time values

    # The windows assume track until 20 us and hold after, as both feed-through decks run.
    foreach {from to} {5e-6 15e-6 21e-6 41e-6} {
        set window_times {}
        set window_values {}
        foreach instant $time value $values {
            if {$instant >= $from && $instant <= $to} {
                lappend window_times $instant
                lappend window_values $value
            }
        }
        lappend amplitudes [dict get [meas::fit_sine_line $window_times $window_values 200e3] amplitude]
    }
    lassign $amplitudes tracked held
    if {$tracked < 0.2} {
        error "$label: tracked amplitude [format %.3f $tracked] V is too small"
    }
    return [expr {20 * log10($held / $tracked)}]
}
