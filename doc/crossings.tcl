# Writes doc/crossings.md from the runs of make crossings
# usage: tclsh doc/crossings.tcl RUN_FOLDER OUTPUT CROSSINGS BENCHES

proc fail {text} {
    puts stderr "crossings: $text"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tables of a configuration, includes first, as a list of {kind table dict}. Only the
# forms our configurations use are read: one-line values and [[table]] or [table]
# headers. Anything else stops the script, so a new form cannot drop a row unseen.
proc read_config {path} {
    set tables {}
    set kind top
    set name {}
    set current {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> header] || [regexp {^\[(\w+)\]$} $line -> header]} {
            lappend tables [list $kind $current]
            set kind $header
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path:$number: unreadable line \"$line\""
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        }
        if {$kind eq "top" && $key eq "include"} {
            lappend tables {*}[read_config $value]
            continue
        }
        dict set current $key $value
    }
    lappend tables [list $kind $current]
    return $tables
}

proc tables_of {tables wanted} {
    set found {}
    foreach entry $tables {
        lassign $entry kind table
        if {$kind eq $wanted} {
            lappend found $table
        }
    }
    return $found
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]$unit"
    }
    return [join $parts ", "]
}

# "name = number" lines of a run folder's logs, as name -> values
proc printed_figures {folder} {
    set figures {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                dict lappend figures $name $value
            }
        }
    }
    return $figures
}

proc number {value} {
    return [format %.4g $value]
}

lassign $argv run_folder output crossings benches
if {[llength $argv] != 4 || [llength $crossings] == 0 || [llength $benches] == 0} {
    fail "usage: tclsh doc/crossings.tcl RUN_FOLDER OUTPUT CROSSINGS BENCHES"
}

# Rows that these benches are judged by, unless a row keeps to named corners
set rows {}
foreach row [tables_of [read_config signoff/wacsf.toml] spec] {
    if {![dict exists $row name] || ![dict exists $row figure]} {
        fail "a row of signoff/wacsf.toml has no name or figure"
    }
    lassign [split [dict get $row figure] .] bench figure
    if {$bench in $benches && ![dict exists $row corners] && ![dict exists $row samples]} {
        dict set rows [dict get $row name] $row
    }
}

# One result for each crossing, bench and figure
set corners {}
set results {}
set seen {}
foreach crossing $crossings {
    set corner [lindex [tables_of [read_config [file join $run_folder $crossing.toml]] corner] end]
    if {$corner eq "" || [dict get $corner name] ne $crossing} {
        fail "no corner $crossing in its configuration"
    }
    dict set corners $crossing $corner

    foreach bench $benches {
        set log [file join $run_folder $crossing $bench.log]
        set lines [split [string trim [read_text $log]] \n]
        if {![regexp {^exit (\d+)$} [lindex $lines end] -> status]} {
            fail "$log does not end with the run's exit status"
        }

        # verdicts of the rows
        set verdicts {}
        set folder {}
        set problem {}
        foreach line $lines {
            if {[string match "row *" $line]} {
                if {![regexp {^row (\w+), (met|missed) on the ([^:]+): (\S+) } $line -> row verdict netlist worst]} {
                    fail "$log: unreadable verdict \"$line\""
                }
                dict set verdicts $row [list $verdict $netlist $worst]
            } elseif {[regexp {runs in (\S+)$} $line -> path]} {
                set folder [file join $path $bench $crossing]
            } elseif {[string match "$bench $crossing: *" $line]} {
                set rest [string range $line [string length "$bench $crossing: "] end]
                if {![regexp {^\w+=[^ ,]+(, \w+=[^ ,]+)*$} $rest]} {
                    set problem $rest
                }
            }
        }
        if {$folder eq ""} {
            fail "$log names no run folder"
        }
        set figures [printed_figures $folder]

        # Every row must have its verdict in a run that ran through.
        set stopped [expr {$status != 0 && ![string match *missed* [join [dict values $verdicts]]]}]
        if {$stopped && $problem eq ""} {
            set problem "exit status $status"
        }
        dict for {name row} $rows {
            lassign [split [dict get $row figure] .] row_bench figure
            if {$row_bench ne $bench} {
                continue
            }
            if {![dict exists $verdicts $name] && !$stopped} {
                fail "$log: no verdict of row $name"
            }
            dict set seen $bench $figure 1
        }
        foreach figure [dict keys $figures] {
            dict set seen $bench $figure 1
        }
        dict set results $crossing $bench [dict create \
            status $status problem $problem verdicts $verdicts figures $figures stopped $stopped]
    }
}

# Table lines, figure by figure
set lines {}
set misses {}
foreach bench $benches {
    if {![dict exists $seen $bench]} {
        fail "no figure of $bench in any run"
    }
    foreach figure [dict keys [dict get $seen $bench]] {
        set figure_rows {}
        dict for {name row} $rows {
            if {[dict get $row figure] eq "$bench.$figure"} {
                lappend figure_rows $name
            }
        }
        foreach crossing $crossings {
            set result [dict get $results $crossing $bench]
            set values {}
            if {[dict exists $result figures $figure]} {
                set values [lsort -real [dict get $result figures $figure]]
            }
            if {[llength $values] == 0} {
                set range "none"
            } elseif {[number [lindex $values 0]] eq [number [lindex $values end]]} {
                set range [number [lindex $values 0]]
            } else {
                set range "[number [lindex $values 0]] to [number [lindex $values end]]"
            }

            set limits {}
            set states {}
            foreach name $figure_rows {
                lappend limits "[limit_text [dict get $rows $name]] ($name)"
                if {[dict exists $result verdicts $name]} {
                    lassign [dict get $result verdicts $name] verdict netlist
                    lappend states "$verdict on the $netlist"
                    if {$verdict eq "missed"} {
                        lappend misses "$figure at $crossing: $range against the row $name ([limit_text [dict get $rows $name]])"
                    }
                } else {
                    lappend states "not judged"
                }
            }
            if {[dict get $result stopped]} {
                set states [list "failed, [dict get $result problem]"]
                lappend misses "$bench at $crossing stopped: [dict get $result problem]"
            } elseif {[llength $values] == 0} {
                set states [list "failed, not printed"]
                lappend misses "$figure at $crossing was not printed"
            }
            if {[llength $limits] == 0} {
                set limits [list "none"]
                if {[llength $states] == 0} {
                    set states [list "reported"]
                }
            }
            lappend lines "| $figure | $crossing | $range | [join $limits {, }] | [join $states {, }] |"
        }
    }
}
set misses [lsort -unique $misses]

# The document
set text {}
lappend text "Generated by doc/crossings.tcl from the runs of \`make crossings\`. Do not edit."
lappend text ""
lappend text "# wacsf at the crossings"
lappend text ""
lappend text "The three locked corners pair slow transistors with cold, low supply and high"
lappend text "passives, and fast transistors with hot, high supply and low passives. The"
lappend text "specification's ranges allow other pairings as well, so before the corners count"
lappend text "as closed we run the shortest bench of each block once at each of them. Every"
lappend text "crossing is a corner of its own in a scratch configuration that includes the"
lappend text "sign-off configuration, so the benches, the cells and the rows are the ones CI"
lappend text "uses, with the core extracted from its layout. Note that"
lappend text "the kit's fs corner pairs a slow NMOS with a fast PMOS, and sf the reverse, so fs"
lappend text "gives the lowest levels of the chain and sf the highest."
lappend text ""
lappend text "| Crossing | Process | Supply | Temperature | Resistors and capacitors |"
lappend text "|---|---|---|---|---|"
foreach crossing $crossings {
    set corner [dict get $corners $crossing]
    set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
    lappend text "| $crossing | [dict get $corner process] | [dict get $corner vdd] V\
        | [dict get $corner temp] C | $passives |"
}
lappend text ""
lappend text "## Results"
lappend text ""
lappend text "A figure is printed for every case its bench runs (both modes, and -FS, 0 and +FS"
lappend text "or the input levels of the stability bench), and the least and greatest are given."
lappend text "Rows are those of the sign-off configuration, judged by \`signoff sim\`. A figure"
lappend text "that no row bounds is reported. The sink margin is Vds - Vdsat of the output"
lappend text "buffer's sink MSKP at the end of track, for which the project has no row."
lappend text ""
lappend text "| Figure | Crossing | Values | Limit (row) | Status |"
lappend text "|---|---|---|---|---|"
lappend text {*}$lines
lappend text ""
lappend text "## Misses"
lappend text ""
if {[llength $misses] == 0} {
    lappend text "Every row is met at every crossing."
} else {
    lappend text "These rows are missed or these benches stopped, and stand open until mended:"
    lappend text ""
    foreach miss $misses {
        lappend text "- $miss"
    }
}

set channel [open $output w]
puts $channel [join $text \n]
close $channel

if {[llength $misses] > 0} {
    puts stderr "crossings: [llength $misses] missed at the crossings, see $output"
    foreach miss $misses {
        puts stderr "  $miss"
    }
    exit 1
}
puts "crossings: every row met, $output written"
