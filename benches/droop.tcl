# droop post script
source [file join [file dirname [info script]] common.tcl]

# Read the step cases from the step itself, 20 ns after the sampling edge, because a
# later start would miss the first 0.5 us. In low-power mode G is still falling then,
# so a worst Vgs - Vth at 20 ns comes from the edge and not from the step.
set modes {
    0 {edge 24e-6 period 8e-6}
    1 {edge 8e-6 period 1e-6}
}
set step_delay 20e-9
set steps {4 1 5 3}

# Threshold of the lone sampler
set rows [meas::read_table [file join $env(SIGNOFF_DIR) threshold.txt]]
set threshold_vds [meas::column $rows 0]
set threshold [meas::column $rows 1]

set gate_drops {}
set overdrives {}
foreach {scan timing} $modes {
    dict with timing {}
    set from [expr {$edge + $step_delay}]
    set to [expr {$edge + $period / 2 - 10e-9}]

    set mode_drops {}
    foreach case {1 2 3 4 5} {
        lassign [waveform droop_${scan}_$case.txt 1 3 5 7 9 11 13] \
            time output vgs_p vgs_n vds_p vds_n drop_p drop_n
        set run($case) [list $time $output]

        # Gate drop BUF - G
        foreach drop [list $drop_p $drop_n] {
            lappend mode_drops {*}[meas::sample $time $drop $to]
        }

        # Sampler overdrive, step cases
        if {$case < 4} {
            continue
        }
        set worst {}
        foreach t $time vgs1 $vgs_p vgs2 $vgs_n vds1 $vds_p vds2 $vds_n {
            if {$t < $from || $t > $to} {
                continue
            }
            lassign [meas::sample $threshold_vds $threshold [list $vds1 $vds2]] vth1 vth2
            set margin [expr {max($vgs1 - $vth1, $vgs2 - $vth2)}]
            if {$worst eq {} || $margin > [lindex $worst 0]} {
                set worst [list $margin $t]
            }
        }
        if {$worst eq {}} {
            error "droop: no hold samples in case $case, mode $scan"
        }
        lassign $worst margin at
        puts [format "sampler  mode %d  case %d  Vgs - Vth %.4f V at %.1f ns after the edge" \
            $scan $case $margin [expr {1e9 * ($at - $edge)}]]
        lappend overdrives $margin
    }

    puts [format "gate drop  mode %d  least %.4f V  most %.4f V" $scan \
        [tcl::mathfunc::min {*}$mode_drops] [tcl::mathfunc::max {*}$mode_drops]]
    lappend gate_drops {*}$mode_drops

    if {$scan != 0} {
        continue
    }

    # Low-power droop over 4 us
    set settled [expr {$edge + 0.5e-6}]
    set scale [expr {4e-6 / ($to - $settled)}]
    foreach case {1 2 3} {
        lassign $run($case) time output
        lassign [meas::sample $time $output [list $settled $to]] start end
        meas::report droop_mv [expr {1e3 * abs($end - $start) * $scale}]
    }

    # Step against no step
    foreach {stepped still} $steps {
        lassign $run($stepped) time output
        set at {}
        foreach t $time {
            if {$t >= $from && $t <= $to} {
                lappend at $t
            }
        }
        set moved [meas::sample $time $output $at]
        lassign $run($still) time output
        set reference [meas::sample $time $output $at]
        meas::report droop_mux_mv [expr {1e3 * [meas::settling_error $moved $reference]}]
    }
}

meas::report gate_drop_v [tcl::mathfunc::min {*}$gate_drops]
meas::report sampler_vgs_vth_v [tcl::mathfunc::max {*}$overdrives]
