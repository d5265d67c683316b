# sfdr post script
source [file join [file dirname [info script]] common.tcl]

set period [period_argument]
lassign [waveform sfdr.txt 1] time output

# 64 holds after three periods
set ends [meas::hold_ends $period 3 64]
set samples [meas::sample $time $output $ends]
set result [meas::spectrum $samples 29]

meas::report sfdr_db [dict get $result sfdr_db]
meas::report sndr_db [dict get $result sndr_db]
meas::report spur_bin [dict get $result spur_bin]

# Second and third harmonics, folded to bins 6 and 23
foreach {order bin level} [meas::harmonics $samples 29 3] {
    meas::report hd${order}_dbc $level
}
