# model bench command
source [file join [file dirname [info script]] common.tcl]
package require fits

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set"
    }
}
set root [pwd]
set directory $env(SIGNOFF_DIR)
set boltzmann 1.380649e-23

# noise draws of the model
set seed 1

# mode, MODE level and clock period
set modes {
    scan {{vdd} 1e-6}
    low {0 8e-6}
}

# static levels, differential V
set levels {-0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4}

# Decks

proc run_spice {template name parameters {tokens {}}} {
    global env root directory
    set channel [open [file join $root benches model $template.sp]]
    set text [read $channel]
    close $channel

    set lines {}
    dict for {key value} $parameters {
        lappend lines ".param $key={$value}"
    }
    set text [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ROOT@ $root @NAME@ $name @PARAMETERS@ [join $lines \n] {*}$tokens] $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "model: $name.sp still holds $token"
    }
    set channel [open [file join $directory $name.sp] w]
    puts $channel $text
    close $channel

    cd $directory
    set failed [catch {exec ngspice -b -o $name.log $name.sp 2>@1} message]
    cd $root
    set log [file join $directory $name.log]
    if {$failed} {
        error "model: ngspice stopped on $name.sp ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal)\M} {error:} {simulation\(s\) aborted}
        {Timestep too small} {no such command} {Unable to open} {(?m)^Undefined}
    } {
        if {[regexp $pattern $text line]} {
            error "model: $name.sp: \"$line\" in $log"
        }
    }
}

proc read_file {name} {
    global directory
    set path [file join $directory $name]
    if {![file isfile $path] || [file size $path] == 0} {
        error "model: $name was not written"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one "name = value" line of an ngspice print
proc printed {name vector} {
    foreach line [split [read_file $name] \n] {
        set parts [split $line =]
        if {[llength $parts] == 2 && [string trim [lindex $parts 0]] eq $vector} {
            return [meas::finite [string trim [lindex $parts 1]] "model: $vector in $name"]
        }
    }
    error "model: no $vector in $name"
}

# Staircase sources: each level for two periods from the start of a track phase, the
# first for three more, then a step to -FS
proc staircase {period sign} {
    global levels
    set points {}
    set value [expr {0.45 + $sign * [lindex $levels 0] / 2}]
    lappend points 0 $value
    set time [expr {1.5 * $period}]
    foreach level [lrange $levels 1 end] {
        set time [expr {$time + 2 * $period}]
        lappend points $time $value
        set value [expr {0.45 + $sign * $level / 2}]
        lappend points [expr {$time + 1e-9}] $value
    }
    set time [expr {$time + 2 * $period}]
    lappend points $time $value
    set value [expr {0.45 + $sign * [lindex $levels 0] / 2}]
    lappend points [expr {$time + 1e-9}] $value
    return "pwl([join $points])"
}

# C_H units on HP: W, L and count

proc hold_capacitor {} {
    global env
    set channel [open $env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.subckt wacsf_core .*?^\.ends} $text core]} {
        error "model: no wacsf_core in the netlist"
    }
    set count 0
    set sizes {}
    foreach line [split $core \n] {
        if {![regexp -nocase {^X\S*\s+HP\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> rest]} {
            continue
        }
        set w [set l ""]
        set multiplier 1
        foreach pair $rest {
            lassign [split $pair =] key value
            switch -nocase -- $key {
                w {set w $value}
                l {set l $value}
                m {set multiplier $value}
            }
        }
        if {![string is double -strict $w] || ![string is double -strict $l]
                || ![string is integer -strict $multiplier]} {
            error "model: can't read the capacitor line \"$line\""
        }
        lappend sizes [list $w $l]
        incr count $multiplier
    }
    if {$count == 0} {
        error "model: no cap_mim_m3_1 on HP in wacsf_core"
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "model: C_H units differ in size: [lsort -unique $sizes]"
    }
    return [list {*}[lindex $sizes 0] $count]
}

# Model's static held value and slope

proc static_held {result x} {
    dict with result {
        set tracked [expr {$offset + $gain * $x + $second * $x ** 2 + $third * $x ** 3}]
        set slope [expr {$gain + 2 * $second * $x + 3 * $third * $x ** 2}]
        set step [expr {$pedestal + $pedestal_gain * $tracked + $pedestal_second * $tracked ** 2
            + $pedestal_third * $tracked ** 3 + $pedestal_fifth * $tracked ** 5}]
        set step_slope [expr {$pedestal_gain + 2 * $pedestal_second * $tracked
            + 3 * $pedestal_third * $tracked ** 2 + 5 * $pedestal_fifth * $tracked ** 4}]
    }
    return [list [expr {$tracked + $step}] [expr {$slope * (1 + $step_slope)}]]
}

# Parameters of one mode

proc mode_parameters {mode level period} {
    global levels boltzmann env
    set parameters [dict create mode_level $level period $period]

    # static levels, pedestal, droop, settling
    run_spice static static_$mode $parameters [list \
        @POSITIVE@ [staircase $period 1] @NEGATIVE@ [staircase $period -1]]
    lassign [waveform static_$mode.txt 1 3 5] time output common hold

    set tracked_at {}
    set early_at {}
    set late_at {}
    foreach index [lsearch -all $levels *] {
        set edge [expr {(2 * $index + 3) * $period}]
        lappend tracked_at [expr {$edge - 10e-9}]
        lappend early_at [expr {$edge + $period / 4}]
        lappend late_at [expr {$edge + $period / 2 - 10e-9}]
    }
    set tracked [meas::sample $time $output $tracked_at]
    set early [meas::sample $time $output $early_at]
    set late [meas::sample $time $output $late_at]
    set held_h [meas::sample $time $hold $early_at]

    set result [fits::transfer $levels $tracked]
    set result [dict merge $result [fits::pedestal $tracked $early]]
    dict set result pedestal_fifth 0.0
    set rates {}
    foreach first $early last $late {
        lappend rates [expr {($last - $first) / ($period / 4 - 10e-9)}]
    }
    dict set result droop [expr {[tcl::mathop::+ {*}$rates] / [llength $rates]}]
    dict set result common [lindex [meas::sample $time $common [lindex $early_at 4]] 0]

    # output buffer gain, held output against held H
    dict set result buffer_gain [dict get [meas::fit_line $held_h $early] slope]

    # the step to -FS at the start of the last track phase
    set start [expr {19.5 * $period}]
    set stop [expr {20 * $period - 10e-9}]
    lassign [window $time $start $stop $output] step_times step_values
    set final [lindex $tracked 0]
    set size [expr {abs([lindex $tracked end] - $final)}]
    dict set result tau [fits::settling_tau $step_times $step_values $final \
        [expr {0.02 * $size}] [expr {0.002 * $size}]]

    # Delay against level, from 24 held samples of a full-scale sine at 0.31 of the
    # sampling rate, away from the record's 0.45
    set frequency [expr {0.31 / $period}]
    run_spice sine dynamic_$mode [dict merge $parameters [list fin $frequency periods 27]]
    lassign [waveform dynamic_$mode.txt 1] time output
    set omega [expr {2 * acos(-1) * $frequency}]
    set ends [meas::hold_ends $period 3 24]
    set inputs {}
    set slopes {}
    set predicted {}
    set gains {}
    for {set k 3} {$k < 27} {incr k} {
        set x [expr {0.4 * sin($omega * $k * $period)}]
        lappend inputs $x
        lappend slopes [expr {0.4 * $omega * cos($omega * $k * $period)}]
        lassign [static_held $result $x] value gain
        lappend predicted $value
        lappend gains $gain
    }
    set delay [fits::level_delay $inputs $slopes [meas::sample $time $output $ends] \
        $predicted $gains]
    dict set result delay [dict get $delay delay]
    dict set result delay_residual [dict get $delay residual_rms]
    foreach order {first second fourth sixth} {
        dict set result tau_$order [expr {-[dict get $delay $order]}]
    }

    # The held samples of a moving input carry level terms that the staircase does not
    # show, so they join the pedestal's, in the tracked value. In scan mode at tt the
    # cubic outweighs the static one, and the fifth-order term takes most of it back
    # near full scale.
    set gain [dict get $result gain]
    foreach {name order field} {square 2 second third 3 third fifth 5 fifth} {
        dict set result dynamic_$field [expr {[dict get $delay $name] / $gain ** $order}]
        dict set result pedestal_$field [expr {[dict get $result pedestal_$field]
            + [dict get $result dynamic_$field]}]
    }

    # The even terms of the time constant must not take it through zero anywhere in range.
    for {set step -8} {$step <= 8} {incr step} {
        set x [expr {0.05 * $step}]
        set tau [dict get $result tau]
        foreach {order power} {first 1 second 2 fourth 4 sixth 6} {
            set tau [expr {$tau + [dict get $result tau_$order] * $x ** $power}]
        }
        if {$tau <= 0.0} {
            error "model: the time constant at $x V is [format %.3g $tau] s ($mode)"
        }
    }

    # feed-through, clock stopped in hold
    set settle [expr {$period < 2e-6 ? 1e-6 : 2e-6}]
    run_spice feedthrough feedthrough_$mode [dict merge $parameters [list settle $settle]]
    lassign [waveform feedthrough_$mode.txt 1 3] time input output
    set from [expr {3 * $period + $settle}]
    lassign [window $time $from [expr {$from + 10e-6}] $input $output] \
        window_times window_inputs window_outputs
    dict set result feedthrough [fits::feedthrough $window_times $window_inputs \
        $window_outputs 200e3]

    # noise estimate, each source once
    run_spice noise_track noise_track_$mode $parameters
    if {[printed noise_track_${mode}_levels.txt v(xdut.trk)] < 0.9} {
        error "model: TRK is low in the track operating point ($mode)"
    }
    # M_S and M_C are the core's only lvt devices, and M_C has its drain on its source.
    set track_noise [fits::noise_by_block [read_file noise_track_$mode.txt] {
        input_buffer *.xdut.xinbuf.* gate *.xdut.xgate.* sampler *.xdut.xcore.*_lvt
        tail *.xdut.xcore.*
    }]
    if {[dict get $track_noise sampler] == 0.0 || [dict get $track_noise tail] == 0.0} {
        error "model: no sampler or tail devices in the track .noise ($mode)"
    }
    lassign [hold_capacitor] hold_w hold_l hold_count
    run_spice noise_held noise_held_$mode [dict merge $parameters [list \
        h_positive [printed noise_track_${mode}_levels.txt v(xdut.hp)] \
        h_negative [printed noise_track_${mode}_levels.txt v(xdut.hn)] \
        hold_w $hold_w hold_l $hold_l hold_count $hold_count]]
    set held_noise [fits::noise_by_block [read_file noise_held_$mode.txt] \
        {output_buffer *.xoutbuf.*}]
    set capacitance [printed noise_held_${mode}_capacitance.txt hold_capacitance]
    if {$capacitance < 0.1e-12 || $capacitance > 10e-12} {
        error "model: C_H of [format %.3g $capacitance] F is not believable"
    }
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set ktc [expr {sqrt(2 * $boltzmann * $kelvin / $capacitance)}]
    set gain [dict get $result buffer_gain]
    # kT/C stands for the samplers' own channel noise, but the tail sinks' current noise
    # also reaches H through the sampler in track, so their .noise is added on top.
    set sampled [expr {sqrt($ktc ** 2 + [dict get $track_noise tail] ** 2
        + [dict get $track_noise input_buffer] ** 2 + [dict get $track_noise gate] ** 2)}]
    dict set result noise [expr {hypot($gain * $sampled, [dict get $held_noise output_buffer])}]
    dict set result noise_parts [list ktc $ktc \
        core [expr {hypot([dict get $track_noise sampler], [dict get $track_noise tail])}] \
        sampler [dict get $track_noise sampler] tail [dict get $track_noise tail] \
        input_buffer [dict get $track_noise input_buffer] \
        gate [dict get $track_noise gate] output_buffer [dict get $held_noise output_buffer] \
        capacitance $capacitance]
    return $result
}

# Model records

set model_names {
    OFFSET offset GAIN gain SECOND second THIRD third PEDESTAL pedestal
    PEDESTAL_GAIN pedestal_gain PEDESTAL_SECOND pedestal_second
    PEDESTAL_THIRD pedestal_third PEDESTAL_FIFTH pedestal_fifth FEEDTHROUGH feedthrough
    DROOP droop TAU tau TAU_FIRST tau_first TAU_SECOND tau_second TAU_FOURTH tau_fourth
    TAU_SIXTH tau_sixth NOISE noise COMMON common
}

proc write_model_parameters {name fits noise_on} {
    global directory model_names
    set lines {}
    foreach {mode prefix} {scan SCAN low LOW} {
        foreach {key field} $model_names {
            set value [dict get $fits $mode $field]
            if {$field eq "noise" && !$noise_on} {
                set value 0.0
            }
            lappend lines "    .${prefix}_$key\([format %.9e $value]\)"
        }
    }
    set channel [open [file join $directory $name] w]
    puts $channel [join $lines ",\n"]
    close $channel
}

proc run_model {name parameters record} {
    global root directory seed
    set include [file join $directory $name]
    file mkdir $include
    file copy -force [file join $directory $parameters] \
        [file join $include wacsf_parameters.svh]
    set options {}
    dict for {key value} [dict merge [list SEED $seed] $record] {
        lappend options -Pwacsf_tb.$key=$value
    }
    exec iverilog -g2012 -I $include {*}$options -o [file join $include tb.vvp] \
        [file join $root model wacsf.sv] [file join $root model wacsf_tb.sv] 2>@1
    set out [file join $include held.txt]
    exec vvp -n [file join $include tb.vvp] +out=$out 2>@1
    set rows [meas::read_table $out]
    set count [dict get $record SAMPLES]
    if {[llength $rows] != $count} {
        error "model: $name wrote [llength $rows] of $count samples"
    }
    return [meas::column $rows 1]
}

# Parameters of both modes

set fits [dict create]
dict for {mode setting} $modes {
    lassign $setting level period
    dict set fits $mode [mode_parameters $mode $level $period]
}

puts "parameter        scan           low-power"
foreach field {offset gain second third residual_rms pedestal pedestal_gain pedestal_second
        pedestal_third pedestal_fifth dynamic_second dynamic_third dynamic_fifth departure droop
        tau delay tau_first tau_second tau_fourth tau_sixth delay_residual feedthrough common
        buffer_gain noise} {
    puts [format "%-16s %-14.6g %-14.6g" $field \
        [dict get $fits scan $field] [dict get $fits low $field]]
}
foreach part {ktc core sampler tail input_buffer gate output_buffer capacitance} {
    puts [format "noise %-10s %-14.6g %-14.6g" $part \
        [dict get $fits scan noise_parts $part] [dict get $fits low noise_parts $part]]
}

# model SNDR, 1024 points
write_model_parameters wacsf_parameters.svh $fits 1
set scan [meas::spectrum [run_model record_scan wacsf_parameters.svh \
    {SCAN 1 PERIOD 1e-6 STEP 1e-9 SAMPLES 1024 BIN 461}] 461]
set low [meas::spectrum [run_model record_low wacsf_parameters.svh \
    {SCAN 0 PERIOD 8e-6 STEP 8e-9 SAMPLES 1024 BIN 461}] 461]

# The transistors' 64-point record in scan mode against the model on the same record.
# ngspice's devices make no noise in a transient, so the model runs without its noise
# term here.
run_spice record record_transistors {period 1e-6 scan 1}
lassign [waveform sfdr.txt 1] time output
set transistor_samples [meas::sample $time $output [meas::hold_ends 1e-6 3 64]]
set transistors [meas::spectrum $transistor_samples 29]
write_model_parameters wacsf_parameters_quiet.svh $fits 0
set model_samples [run_model record_compare wacsf_parameters_quiet.svh \
    {SCAN 1 PERIOD 1e-6 STEP 1e-9 SAMPLES 64 BIN 29}]
set model [meas::spectrum $model_samples 29]

meas::report noise_scan_uv [expr {1e6 * [dict get $fits scan noise]}]
meas::report noise_lp_uv [expr {1e6 * [dict get $fits low noise]}]
meas::report sndr_scan_db [dict get $scan sndr_db]
meas::report sndr_lp_db [dict get $low sndr_db]
meas::report sfdr_transistors_db [dict get $transistors sfdr_db]
meas::report sfdr_model_db [dict get $model sfdr_db]
meas::report sfdr_delta_db [expr {abs([dict get $model sfdr_db] - [dict get $transistors sfdr_db])}]

# Each harmonic apart, because the two records can have different largest spurs. The
# differences are signed, model minus transistors, in dB.
foreach {order bin level} [meas::harmonics $model_samples 29 3] {
    set model_hd($order) $level
}
foreach {order bin level} [meas::harmonics $transistor_samples 29 3] {
    set transistor_hd($order) $level
}
foreach order {2 3} {
    meas::report hd${order}_model_dbc $model_hd($order)
    meas::report hd${order}_transistors_dbc $transistor_hd($order)
    meas::report hd${order}_delta_db [expr {$model_hd($order) - $transistor_hd($order)}]
}
