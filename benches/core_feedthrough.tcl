# core_feedthrough post script
source [file join [file dirname [info script]] common.tcl]

# Deck lines with includes expanded
proc deck_lines {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {[file pathtype $name] eq "relative" && [file exists $included]} {
                lappend result {*}[deck_lines $included]
                continue
            }
        }
        lappend result $line
    }
    return $result
}

# Port to port capacitance, F
proc coupling {lines first second} {
    set inside 0
    set found 0
    set total 0.0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+wacsf_core\s} $line]} {
            set inside 1
            incr found
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> node_a node_b value]} continue
        set nodes [lsort [list [string toupper $node_a] [string toupper $node_b]]]
        if {$nodes ne [lsort [list $first $second]]} continue
        if {![string is double -strict $value]} {
            error "core_feedthrough: unread capacitor \"$line\""
        }
        set total [expr {$total + $value}]
    }
    if {$found != 1} {
        error "core_feedthrough: $found definitions of wacsf_core in the run's deck, expected one"
    }
    if {$total <= 0} {
        error "core_feedthrough: no capacitor between $first and $second in wacsf_core, so the core is not the extracted one"
    }
    return $total
}

# Couplings that cancel in pairs
set lines [deck_lines [file join $env(SIGNOFF_DIR) run.sp]]
foreach {gate hold cross} {GP HP LN GN HN LP} {
    meas::report c_[string tolower $gate]_[string tolower $hold]_ff \
        [expr {[coupling $lines $gate $hold] * 1e15}]
    meas::report c_[string tolower $cross]_[string tolower $hold]_ff \
        [expr {[coupling $lines $cross $hold] * 1e15}]
}

# Feed-through in each mode
foreach {mode name} {1 scan 0 lp} {
    set ratio [held_to_tracked_db core_feedthrough_$mode.txt "core_feedthrough, $name mode"]
    meas::report feedthrough_db $ratio
    meas::report feedthrough_${name}_db $ratio
}
