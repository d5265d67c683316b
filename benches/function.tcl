# function post script
source [file join [file dirname [info script]] common.tcl]

lassign [waveform function.txt 1 3 5] time input output common
set full_scale 0.8

# Sampling edges of each mode
set modes {
    scan {first 15e-6 period 1e-6 count 16}
    lp   {first 53e-6 period 8e-6 count 12}
}

foreach {mode timing} $modes {
    dict with timing {}
    set edges {}
    set ends {}
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {$first + $k * $period}]
        lappend edges $edge
        lappend ends [expr {$edge + $period / 2 - 10e-9}]
    }
    set held [meas::sample $time $output $ends]

    # Read the input at the delay that fits best, from -100 to 100 ns, because the
    # aperture delay and the lag of the tracking path are no error.
    set steps {}
    set at {}
    for {set step -200} {$step <= 200} {incr step} {
        lappend steps $step
        foreach edge $edges {
            lappend at [expr {$edge + $step * 0.5e-9}]
        }
    }
    set inputs [meas::sample $time $input $at]

    set best {}
    foreach step $steps {
        set delay [expr {$step * 0.5e-9}]
        set first [expr {($step + 200) * $count}]
        set reference [lrange $inputs $first [expr {$first + $count - 1}]]
        set fit [meas::fit_line $reference $held]
        if {$best eq {} || [dict get $fit max_residual] < [dict get $best fit max_residual]} {
            set best [dict create fit $fit delay $delay reference $reference]
        }
    }

    set fit [dict get $best fit]
    set gain [dict get $fit slope]
    if {$gain <= 0} {
        error "function: $mode gain $gain is not positive"
    }
    set error [expr {100.0 * [dict get $fit max_residual] / ($gain * $full_scale)}]

    foreach x [dict get $best reference] y $held {
        puts [format "held  %-4s  in %9.3f mV  out %9.3f mV" $mode [expr {$x * 1e3}] [expr {$y * 1e3}]]
    }
    meas::report tracking_error_pct $error
    meas::report gain_$mode $gain
    meas::report gain_error_${mode}_pct [expr {100.0 * ($gain - 1.0)}]
    meas::report offset_${mode}_mv [expr {1e3 * [dict get $fit intercept]}]
    meas::report delay_${mode}_ns [expr {1e9 * [dict get $best delay]}]
    meas::report output_cm_${mode}_v [lindex [meas::sample $time $common [lindex $ends end]] 0]
}
