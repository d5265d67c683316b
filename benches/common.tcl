# shared set-up of the bench post scripts
lappend auto_path [file join [pwd] meas]
package require meas

# Columns of a wrdata file in the run folder, scale first
proc waveform {name args} {
    global env
    set rows [meas::read_table [file join $env(SIGNOFF_DIR) $name]]
    set columns [list [meas::column $rows 0]]
    foreach index $args {
        lappend columns [meas::column $rows $index]
    }
    return $columns
}

# The clock period given as the script's argument, in seconds
proc period_argument {} {
    global argv argv0
    lassign $argv period
    if {[llength $argv] != 1 || ![string is double -strict $period] || $period <= 0} {
        error "[file tail $argv0]: bad period \"$argv\""
    }
    return $period
}
