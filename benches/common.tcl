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

# Points of a waveform from one instant to another: the times, then each list given
proc window {time from to args} {
    set columns [lrepeat [expr {[llength $args] + 1}] {}]
    foreach instant $time index [lsearch -all $time *] {
        if {$instant >= $from && $instant <= $to} {
            lset columns 0 end+1 $instant
            set column 1
            foreach values $args {
                lset columns $column end+1 [lindex $values $index]
                incr column
            }
        }
    }
    return $columns
}

# Held over tracked amplitude, dB
proc held_to_tracked_db {name label} {
    lassign [waveform $name 1] time values

    # The windows assume track until 20 us and hold after, as both feed-through decks run.
    foreach {from to} {5e-6 15e-6 21e-6 41e-6} {
        lassign [window $time $from $to $values] window_times window_values
        lappend amplitudes [dict get [meas::fit_sine_line $window_times $window_values 200e3] amplitude]
    }
    lassign $amplitudes tracked held
    if {$tracked < 0.2} {
        error "$label: tracked amplitude [format %.3f $tracked] V is too small"
    }
    return [expr {20 * log10($held / $tracked)}]
}
