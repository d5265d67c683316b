# Runs every tests/*.test file in its own tclsh and tallies the results.

set here [file dirname [file normalize [info script]]]

# listed misses
set misses [dict create]
set channel [open [file join $here misses.txt] r]
set line_number 0
foreach line [split [read $channel] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    regexp {^(\S+)\s*#?\s*(.*)$} $line -> name reason
    if {$reason eq ""} {
        puts "misses.txt line $line_number: $name has no reason"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# Each file runs in a child so that one file's state or crash cannot
# reach the next. Results are read from the tcltest verbose lines.
set results [dict create]
set skipped 0
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    lappend broken {}
}
foreach file $files {
    set tail [file tail $file]
    set counts {}
    set named [dict create passed 0 failed 0 skipped 0]
    set pipe [open |[list [info nameofexecutable] $file -verbose bpse 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            set outcome passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            set outcome skipped
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            set outcome failed
        } else {
            regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total passed skip failed
            if {[info exists total]} {
                set counts [list $total $passed $skip $failed]
                unset total
            }
            puts $line
            continue
        }
        if {[dict exists $results $name]} {
            puts "$tail: test name $name used twice"
            lappend broken $tail
        }
        dict set results $name $outcome
        dict incr named $outcome
        if {$outcome ne "passed"} {
            puts $line
        }
    }
    if {[catch {close $pipe} message]} {
        puts "$tail did not finish: $message"
        lappend broken $tail
        continue
    }

    # every counted test must have been named
    lassign $counts total passed skip failed
    if {$counts eq "" || $total == 0
            || $passed != [dict get $named passed]
            || $failed != [dict get $named failed]
            || $skip != [dict get $named skipped]
            || $total != $passed + $skip + $failed} {
        puts "$tail: tally does not match the tests seen"
        lappend broken $tail
        continue
    }
    incr skipped $skip
}

# misses and the closing line
set pass_count 0
set fail_count [llength $broken]
set unexpected [llength $broken]
dict for {name outcome} $results {
    if {$outcome eq "passed"} {
        incr pass_count
        continue
    }
    if {$outcome eq "skipped"} {
        continue
    }
    incr fail_count
    if {[dict exists $misses $name]} {
        puts "miss: $name ([dict get $misses $name])"
    } else {
        puts "failed: $name"
        incr unexpected
    }
}
dict for {name reason} $misses {
    if {![dict exists $results $name]} {
        puts "listed miss never ran: $name"
        incr unexpected
    } elseif {[dict get $results $name] eq "passed"} {
        puts "listed miss now passes: $name"
        incr unexpected
    }
}

set closing "$pass_count passed, $fail_count failed"
if {$skipped > 0} {
    append closing ", $skipped skipped"
}
puts $closing
exit [expr {$unexpected > 0}]
