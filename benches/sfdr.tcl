# sfdr benches: spectrum of 64 held samples, read at the end of each hold
# usage: tclsh benches/sfdr.tcl PERIOD
lappend auto_path [file join [pwd] meas]
package require meas

lassign $argv period
if {![string is double -strict $period] || $period <= 0} {
    error "sfdr: bad period \"$period\""
}
set rows [meas::read_table [file join $env(SIGNOFF_DIR) sfdr.txt]]
set time [meas::column $rows 0]
set output [meas::column $rows 1]

# Sampling edges at whole periods. Two periods of settling come first.
set ends {}
for {set k 3} {$k < 67} {incr k} {
    lappend ends [expr {$k * $period + $period / 2 - 10e-9}]
}
set result [meas::spectrum [meas::sample $time $output $ends] 29]

meas::report sfdr_db [dict get $result sfdr_db]
meas::report sndr_db [dict get $result sndr_db]
meas::report spur_bin [dict get $result spur_bin]
