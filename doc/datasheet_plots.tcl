# Plots of the datasheet, from the waveform files of fresh bench runs
# usage: tclsh doc/datasheet_plots.tcl WORK_DIR OUT_DIR BENCH=RUN_DIR ...

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

proc fail {text} {
    puts stderr "datasheet_plots: $text"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh doc/datasheet_plots.tcl WORK_DIR OUT_DIR BENCH=RUN_DIR ..."
}
set argv [lassign $argv work out]
set runs [dict create]
foreach pair $argv {
    if {![regexp {^([a-z_]+)=(.+)$} $pair -> bench folder]} {
        fail "bad run \"$pair\", expected BENCH=RUN_DIR"
    }
    dict set runs $bench $folder
}
foreach bench {sfdr_scan sfdr_lp acq_scan acq_lp feedthrough droop} {
    if {![dict exists $runs $bench]} {
        fail "no run folder given for $bench"
    }
}
file mkdir $work $out

# gnuplot
if {[auto_execok gnuplot] eq ""} {
    puts "gnuplot is missing, installing Debian's gnuplot-nox"
    if {[catch {exec apt-get update >@ stdout 2>@ stderr} message]
            || [catch {exec apt-get install -y --no-install-recommends gnuplot-nox >@ stdout 2>@ stderr} message]} {
        fail "gnuplot is missing and apt-get could not install gnuplot-nox: $message"
    }
    auto_reset
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is still missing after installing gnuplot-nox"
    }
}
if {[auto_execok convert] eq ""} {
    fail "ImageMagick's convert is missing"
}

# Run files

proc run_file {bench name} {
    global runs
    set path [file join [dict get $runs $bench] $name]
    if {![file isfile $path]} {
        fail "$bench: no $name in [dict get $runs $bench]"
    }
    return $path
}

proc waveform {bench name args} {
    set rows [meas::read_table [run_file $bench $name]]
    set columns [list [meas::column $rows 0]]
    foreach index $args {
        lappend columns [meas::column $rows $index]
    }
    return $columns
}

# Every value of a figure as the bench printed it
proc printed {bench log figure} {
    set channel [open [run_file $bench $log] r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line "^$figure = (\\S+)\$" $text]
    if {[llength $values] == 0} {
        fail "$bench: no $figure in $log"
    }
    set result {}
    foreach {line value} $values {
        if {![string is double -strict $value]} {
            fail "$bench: $figure reads \"$value\" in $log"
        }
        lappend result $value
    }
    return $result
}

proc write_data {name rows} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Each plot is drawn at 640x400 and reduced to 64 colours, which keeps it under 20 kB.
proc draw {name script} {
    global work out
    set raw [file join $work $name.png]
    set final [file join $out $name.png]
    file delete $raw
    set header "set terminal pngcairo size 640,400 font 'Sans,10'\nset output '$raw'\n"
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $header$script
    close $channel
    if {[catch {exec gnuplot $path 2>@ stderr} message]} {
        fail "$name: gnuplot failed: $message"
    }
    if {![file isfile $raw] || [file size $raw] == 0} {
        fail "$name: gnuplot wrote no picture"
    }
    exec convert $raw -colors 64 -define png:exclude-chunks=date,time \
        -set comment "made by make datasheet from doc/datasheet_plots.tcl" $final
    puts "wrote $final ([file size $final] bytes)"
}

# Held-output spectra

# Held samples are read where benches/sfdr.tcl reads them, 10 ns before the end of
# each hold, after two periods of settling.
set full_scale 0.4
foreach {bench period label} {sfdr_scan 1e-6 {scan mode, 1 MS/s} sfdr_lp 8e-6 {low-power mode, 125 kS/s}} {
    lassign [waveform $bench sfdr.txt 1] time output
    set held [meas::sample $time $output [meas::hold_ends $period 3 64]]
    set bins [meas::bins_dbfs $held $full_scale]

    # The plotted bins must give the figure that the bench printed.
    set sfdr [printed $bench post.log sfdr_db]
    set signal [lindex $bins 29]
    set spur -400.0
    for {set k 1} {$k <= 32} {incr k} {
        if {$k != 29} {
            set spur [expr {max($spur, [lindex $bins $k])}]
        }
    }
    if {abs(($signal - $spur) - $sfdr) > 0.01} {
        fail "$bench: the plotted bins give [format %.2f [expr {$signal - $spur}]] dB of SFDR, the bench printed $sfdr dB"
    }

    set rows {}
    for {set k 1} {$k <= 32} {incr k} {
        lappend rows [list $k [format %.3f [expr {max([lindex $bins $k], -140.0)}]]]
    }
    set data [write_data $bench.dat $rows]

    # harmonics of bin 29 folded into the first Nyquist zone
    set labels ""
    for {set order 2} {$order <= 5} {incr order} {
        set bin [expr {$order * 29 % 64}]
        if {$bin > 32} {
            set bin [expr {64 - $bin}]
        }
        set level [lindex $bins $bin]
        append labels "set label 'H$order' at $bin,[expr {max($level, -140.0) + 4}] center\n"
    }
    draw datasheet_$bench [subst {
set title "Held output spectrum, $label, tt (extracted core)\\nbin 29 of 64, SFDR [format %.1f $sfdr] dB"
set xlabel "bin"
set ylabel "dBFS (0.4 V peak differential)"
set xrange \[0:33\]
set yrange \[-140:10\]
set xtics 0,4,32
set grid ytics
set label 'signal' at 29,4 center
set key off
$labels
plot '$data' using 1:(-140):(0):(\$2 + 140) with vectors nohead lw 3 lc rgb '#1f4e9a', '' using 1:2 with points pt 7 ps 0.5 lc rgb '#1f4e9a'
}]
}

# Acquisition

# The step comes at the start of the track phase at 8.5 periods and is sampled at 9.
set series {}
foreach {bench period label} {acq_scan 1e-6 scan acq_lp 8e-6 {low power}} {
    lassign [waveform $bench acq.txt 1] time output
    set settled [lindex [meas::sample $time $output [list [expr {13.5 * $period - 10e-9}]]] 0]
    set rows {}
    foreach t $time v $output {
        set phase [expr {$t / $period - 8.5}]
        if {$phase >= -1.0 && $phase <= 3.0} {
            lappend rows [list [format %.5f $phase] [format %.6f $v] \
                [format %.5f [expr {1e3 * ($v - $settled)}]]]
        }
    }
    lappend series [write_data $bench.dat $rows] $label [printed $bench post.log acq_error_mv]
}
lassign $series scan_data scan_label scan_error lp_data lp_label lp_error
draw datasheet_acq [subst {
set multiplot layout 2,1 title "Full-scale step at the start of track, tt (extracted core)"
set grid
set key bottom right
set xrange \[-1:3\]
set ylabel "output (V)"
set format x ""
set arrow from 0.5,graph 0 to 0.5,graph 1 nohead dt 2
set arrow from 1,graph 0 to 1,graph 1 nohead dt 3 lc rgb "#808080"
plot '$scan_data' using 1:2 with lines lw 2 title "scan", '$lp_data' using 1:2 with lines lw 2 dt 2 title "low power"
set format x "%g"
set xlabel "clock periods after the step (sampling edge at 0.5, held value read just before 1)"
set ylabel "against settled (mV)"
set yrange \[-10:10\]
set key top right
plot '$scan_data' using 1:3 with lines lw 2 title "scan, error [format %.4f $scan_error] mV", '$lp_data' using 1:3 with lines lw 2 dt 2 title "low power, error [format %.4f $lp_error] mV"
unset multiplot
}]

# Feed-through

# The clock stops in hold at 20 us. The output is shown against its mean over the
# window that the bench fits, from 21 to 41 us.
set series {}
set peak 0.0
foreach {mode label} {1 scan 0 {low power}} {
    lassign [waveform feedthrough feedthrough_$mode.txt 1] time output
    set window {}
    foreach t $time v $output {
        if {$t >= 21e-6 && $t <= 41e-6} {
            lappend window [list $t $v]
        }
    }
    if {[llength $window] < 100} {
        fail "feedthrough: only [llength $window] points in hold, mode $mode"
    }
    set sum 0.0
    foreach point $window {
        set sum [expr {$sum + [lindex $point 1]}]
    }
    set mean [expr {$sum / [llength $window]}]
    set rows {}
    foreach point $window {
        lassign $point t v
        set peak [expr {max($peak, 1e6 * abs($v - $mean))}]
        lappend rows [list [format %.4f [expr {1e6 * $t}]] [format %.4f [expr {1e6 * ($v - $mean)}]]]
    }
    lappend series [write_data feedthrough_$mode.dat $rows] $label
}
lassign [printed feedthrough post.log feedthrough_scan_db] scan_feed
lassign [printed feedthrough post.log feedthrough_lp_db] lp_feed
lassign $series scan_data scan_label lp_data lp_label

# headroom above the larger trace for the key
set limit [expr {20 * ceil(1.6 * $peak / 20)}]
draw datasheet_feedthrough [subst {
set title "Held output with a 200 kHz full-scale input, clock stopped in hold, tt (extracted core)"
set xlabel "time (us), hold from 20 us"
set ylabel "output against its mean (uV)"
set xrange \[21:41\]
set yrange \[-[expr {$limit * 0.8}]:$limit\]
set grid
set key top right horizontal
plot '$scan_data' using 1:2 with lines lw 2 title "scan, [format %.1f $scan_feed] dB", '$lp_data' using 1:2 with lines lw 2 dt 2 title "low power, [format %.1f $lp_feed] dB"
}]

# Droop

# Low-power mode at 85 C, sampling edge at 24 us. The droop figure starts 0.5 us after
# the edge, once the output buffer has settled from the pedestal.
set edge 24e-6
set series {}
foreach {case label} {1 -FS 2 0 3 +FS} {
    lassign [waveform droop droop_0_$case.txt 1] time output
    set start [lindex [meas::sample $time $output [list [expr {$edge + 0.5e-6}]]] 0]
    set rows {}
    foreach t $time v $output {
        if {$t >= $edge && $t <= $edge + 4e-6} {
            lappend rows [list [format %.4f [expr {1e6 * ($t - $edge)}]] [format %.5f [expr {1e3 * ($v - $start)}]]]
        }
    }
    lappend series [write_data droop_$case.dat $rows] $label
}
set droops [printed droop post.log droop_mv]
if {[llength $droops] != 3} {
    fail "droop: [llength $droops] droop figures in post.log, expected 3"
}
lassign $series minus_data minus_label zero_data zero_label plus_data plus_label
lassign $droops minus_droop zero_droop plus_droop
draw datasheet_droop [subst {
set title "Held output in the 4 us hold of low-power mode, tt, 85 C (extracted core)"
set xlabel "time after the sampling edge (us)"
set ylabel "output against its value at 0.5 us (mV)"
set xrange \[0:4\]
set yrange \[-1:1\]
set grid
set key bottom right
set arrow from 0.5,graph 0 to 0.5,graph 1 nohead dt 2
plot '$minus_data' using 1:2 with lines lw 2 title "-FS, droop [format %.3f $minus_droop] mV", '$zero_data' using 1:2 with lines lw 2 title "0 V, [format %.3f $zero_droop] mV", '$plus_data' using 1:2 with lines lw 2 title "+FS, [format %.3f $plus_droop] mV"
}]
