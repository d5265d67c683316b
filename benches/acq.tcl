# acq post script
source [file join [file dirname [info script]] common.tcl]

set period [period_argument]
lassign [waveform acq.txt 1] time output

# Ends of hold after steps
set first {}
set settled {}
foreach edge {9 17} {
    lappend first [expr {($edge + 0.5) * $period - 10e-9}]
    lappend settled [expr {($edge + 4.5) * $period - 10e-9}]
}
set held [meas::sample $time $output $first]
set reference [meas::sample $time $output $settled]

# Check the swing too, because a dead output would pass the settling test.
set swing [expr {[lindex $reference 0] - [lindex $reference 1]}]
if {$swing < 0.5} {
    error "acq: held swing [format %.3f $swing] V is not a full-scale step"
}
meas::report acq_error_mv [expr {1e3 * [meas::settling_error $held $reference]}]
meas::report acq_swing_v $swing
