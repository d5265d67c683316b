# feedthrough bench: 200 kHz sine at the held output against the tracked one
source [file join [file dirname [info script]] common.tcl]

proc window {time values from to} {
    set t {}
    set v {}
    foreach x $time y $values {
        if {$x >= $from && $x <= $to} {
            lappend t $x
            lappend v $y
        }
    }
    return [list $t $v]
}

foreach {mode name} {1 scan 0 lp} {
    lassign [waveform feedthrough_$mode.txt 1] time output

    lassign [window $time $output 5e-6 15e-6] t v
    set tracked [dict get [meas::fit_sine_line $t $v 200e3] amplitude]
    lassign [window $time $output 21e-6 41e-6] t v
    set held [dict get [meas::fit_sine_line $t $v 200e3] amplitude]

    if {$tracked < 0.2} {
        error "feedthrough: tracked amplitude [format %.3f $tracked] V in $name mode is too small"
    }
    set ratio [expr {20 * log10($held / $tracked)}]
    meas::report feedthrough_db $ratio
    meas::report feedthrough_${name}_db $ratio
}
