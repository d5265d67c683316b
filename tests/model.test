package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

set work [makeDirectory model_runs]

# Held samples of the model testbench in Icarus, or in Verilator
proc held {simulator name parameters record} {
    global root work
    set folder [file join $work $simulator-$name]
    file delete -force $folder
    file mkdir $folder
    set lines {}
    dict for {key value} $parameters {
        lappend lines ".$key\($value\)"
    }
    set channel [open [file join $folder wacsf_parameters.svh] w]
    puts $channel [join $lines ",\n"]
    close $channel

    set sources [list [file join $root model wacsf.sv] [file join $root model wacsf_tb.sv]]
    set out [file join $folder held.txt]
    if {$simulator eq "icarus"} {
        set options {}
        dict for {key value} $record {
            lappend options -Pwacsf_tb.$key=$value
        }
        exec iverilog -g2012 -I $folder {*}$options -o [file join $folder tb.vvp] \
            {*}$sources 2>@1
        exec vvp -n [file join $folder tb.vvp] +out=$out
    } else {
        set options {}
        dict for {key value} $record {
            lappend options -G$key=$value
        }
        exec verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style \
            -I$folder {*}$options --top-module wacsf_tb --Mdir [file join $folder obj_dir] \
            {*}$sources 2>@1
        exec [file join $folder obj_dir Vwacsf_tb] +out=$out
    }
    return [meas::column [meas::read_table $out] 1]
}

set quiet {SCAN_GAIN 0.9 SCAN_TAU 5e-9 LOW_GAIN 0.8 LOW_TAU 20e-9}
set record {SCAN 1 PERIOD 1e-6 STEP 1e-9 SAMPLES 64 BIN 29}

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}

test model-1 {a linear model holds the gain times the input, less a 5 ns pole} -body {
    set samples [held icarus linear $quiet $record]
    set times {}
    for {set k 3} {$k < 67} {incr k} {
        lappend times [expr {$k * 1e-6}]
    }
    set fit [meas::fit_sine_line $times $samples [expr {29 / 64.0 * 1e6}]]
    set omega [expr {2 * acos(-1) * 29 / 64.0 * 1e6}]
    set expected [expr {0.9 * 0.4 / hypot(1, $omega * 5e-9)}]
    list [expr {abs([dict get $fit amplitude] / $expected - 1) < 1e-5}] \
        [expr {[dict get $fit residual_rms] < 1e-6}]
} -result {1 1}

test model-2 {low-power mode takes its own gain} -body {
    set scan [held icarus scan_gain $quiet $record]
    set low [held icarus low_gain $quiet {SCAN 0 PERIOD 8e-6 STEP 8e-9 SAMPLES 64 BIN 29}]
    format %.3f [expr {[rms $low] / [rms $scan]}]
} -result 0.889

test model-3 {a third-order term gives the third harmonic of the equations} -body {
    set samples [held icarus third [dict merge $quiet {SCAN_THIRD -0.0085}] $record]
    set spectrum [meas::spectrum $samples 29]
    # |third| A^3 / 4 against the fundamental gain A + 3/4 third A^3
    set expected [expr {20 * log10((0.9 * 0.4 - 0.75 * 0.0085 * 0.064) / (0.0085 * 0.064 / 4))}]
    list [dict get $spectrum spur_bin] [expr {abs([dict get $spectrum sfdr_db] - $expected) < 0.2}]
} -result {23 1}

test model-8 {a fifth-order pedestal term gives the fifth harmonic of the equations} -body {
    set samples [held icarus fifth [dict merge $quiet {SCAN_PEDESTAL_FIFTH -0.5}] $record]
    # 5 x 29 folds to bin 17: fifth v^5 / 16 on a held amplitude v near 0.9 x 0.4
    set levels [meas::harmonics $samples 29 5]
    set amplitude [expr {0.9 * 0.4 / hypot(1, 2 * acos(-1) * 29 / 64.0 * 5e-3)}]
    set expected [expr {20 * log10(0.5 * $amplitude ** 4 / 16)}]
    list [lindex $levels 10] [expr {abs([lindex $levels 11] - $expected) < 0.2}]
} -result {17 1}

test model-9 {even terms of the time constant give odd harmonics in quadrature} -body {
    set plain [held icarus bend_none $quiet $record]
    set bent [held icarus bend [dict merge $quiet {SCAN_TAU_FOURTH 2e-6}] $record]
    set third_plain [lindex [meas::harmonics $plain 29 3] 5]
    set third_bent [lindex [meas::harmonics $bent 29 3] 5]
    expr {$third_bent > $third_plain + 40}
} -result 1

test model-4 {the pedestal adds to every held sample} -body {
    set plain [held icarus plain $quiet $record]
    set stepped [held icarus pedestal [dict merge $quiet {SCAN_PEDESTAL 2e-3}] $record]
    set differences {}
    foreach a $plain b $stepped {
        lappend differences [format %.6f [expr {$b - $a}]]
    }
    lsort -unique $differences
} -result 0.002000

test model-5 {the noise estimate is the rms of the draws, and a seed repeats them} -body {
    set record_1024 {SCAN 1 PERIOD 1e-6 STEP 1e-9 SAMPLES 1024 BIN 461}
    set plain [held icarus quiet_1024 $quiet $record_1024]
    set noisy [held icarus noisy_1024 [dict merge $quiet {SCAN_NOISE 1e-3}] $record_1024]
    set again [held icarus noisy_1024_again [dict merge $quiet {SCAN_NOISE 1e-3}] $record_1024]
    set other [held icarus noisy_1024_seed [dict merge $quiet {SCAN_NOISE 1e-3}] \
        [dict merge $record_1024 {SEED 7}]]
    set draws {}
    foreach a $plain b $noisy {
        lappend draws [expr {$b - $a}]
    }
    list [expr {abs([rms $draws] - 1e-3) < 0.1e-3}] [expr {$noisy eq $again}] \
        [expr {$noisy ne $other}]
} -result {1 1 1}

test model-6 {Verilator gives the samples that Icarus gives} -body {
    set parameters [dict merge $quiet {SCAN_THIRD -0.008 SCAN_PEDESTAL 1e-4 SCAN_NOISE 3e-4
        SCAN_TAU_SECOND -2e-9 SCAN_TAU_FOURTH 2.7e-8 SCAN_TAU_SIXTH -8e-8
        SCAN_PEDESTAL_FIFTH -0.014}]
    set icarus [held icarus both $parameters $record]
    set verilator [held verilator both $parameters $record]
    set worst 0.0
    foreach a $icarus b $verilator {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [llength $verilator] [expr {$worst < 1e-9}]
} -result {64 1}

test model-7 {a parameter the model does not have is refused} -body {
    held icarus unknown [dict merge $quiet {SCAN_BANDWIDTH 1e6}] $record
} -returnCodes error -match glob -result {*SCAN_BANDWIDTH*}

removeDirectory model_runs
cleanupTests
