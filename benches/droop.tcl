# droop bench: held output from 0.5 us after the sampling edge to the end of hold, scaled to 4 us
source [file join [file dirname [info script]] common.tcl]

set edge 24e-6
set from [expr {$edge + 0.5e-6}]
set to [expr {$edge + 4e-6 - 10e-9}]
set scale [expr {4e-6 / ($to - $from)}]

foreach case {1 2 3 4 5} {
    lassign [waveform droop_$case.txt 1] time output
    lassign [meas::sample $time $output [list $from $to]] start end
    set droop [expr {1e3 * abs($end - $start) * $scale}]
    if {$case <= 3} {
        meas::report droop_mv $droop
    } else {
        meas::report droop_mux_mv $droop
    }
}
