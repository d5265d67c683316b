# pedestal post script
source [file join [file dirname [info script]] common.tcl]

set levels {-0.4 -0.2 0 0.2 0.4}
foreach {mode name period} {1 scan 1e-6 0 lp 8e-6} {
    set edge [expr {3 * $period}]
    set instants [list $edge [expr {$edge + 0.25 * $period}]]

    set tracked {}
    set steps {}
    set outputs {}
    foreach level $levels {
        lassign [waveform pedestal_${mode}_$level.txt 1 3] time hold output
        lassign [meas::sample $time $hold $instants] before after
        lappend tracked $before
        lappend steps [expr {$after - $before}]
        lappend outputs [lindex [meas::sample $time $output [lindex $instants 1]] 0]
    }

    # Gain error and departure
    set track [meas::fit_line $levels $tracked]
    set step [meas::fit_line $levels $steps]
    set held [meas::fit_line $levels $outputs]
    if {[dict get $track slope] < 0.5} {
        error "pedestal: tracked gain [dict get $track slope] in $name mode, H does not follow the input"
    }
    meas::report pedestal_gain_error_pct_$name \
        [expr {100 * [dict get $step slope] / [dict get $track slope]}]
    meas::report pedestal_fs_mv_$name [expr {1e3 * [lindex $steps end]}]
    meas::report pedestal_departure_mv [expr {1e3 * [dict get $step max_residual]}]
    meas::report held_gain_$name [dict get $held slope]
}
