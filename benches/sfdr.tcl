# sfdr post script
source [file join [file dirname [info script]] common.tcl]

set period [period_argument]
lassign [waveform sfdr.txt 1] time output

# Ends of 64 holds
set ends {}
for {set k 3} {$k < 67} {incr k} {
    lappend ends [expr {$k * $period + $period / 2 - 10e-9}]
}
set result [meas::spectrum [meas::sample $time $output $ends] 29]

meas::report sfdr_db [dict get $result sfdr_db]
meas::report sndr_db [dict get $result sndr_db]
meas::report spur_bin [dict get $result spur_bin]
