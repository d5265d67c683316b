package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fits]
lappend auto_path [file join $root meas]
package require fits

# agreement to 1e-9, relative above 1 and absolute below
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

# agreement to a part in a million of each expected value, for figures far below 1
proc relative {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 1e-6 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch relative relative

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc cubic {inputs offset gain second third} {
    set outputs {}
    foreach x $inputs {
        lappend outputs [expr {$offset + $gain * $x + $second * $x ** 2 + $third * $x ** 3}]
    }
    return $outputs
}

proc pick {dictionary args} {
    set values {}
    foreach key $args {
        lappend values [dict get $dictionary $key]
    }
    return $values
}

set levels {-0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4}

# transfer

test transfer-1 {a cubic comes back term by term} -body {
    pick [fits::transfer $levels [cubic $levels 0.01 0.9 -0.05 -0.008]] \
        offset gain second third residual_rms
} -match near -result {0.01 0.9 -0.05 -0.008 0.0}

test transfer-2 {signs of the even and odd terms are kept apart} -body {
    pick [fits::transfer $levels [cubic $levels -0.002 0.5 0.2 0.03]] \
        offset gain second third
} -match near -result {-0.002 0.5 0.2 0.03}

test transfer-3 {a straight line has no curvature} -body {
    pick [fits::transfer $levels [cubic $levels 0.0 0.87 0.0 0.0]] second third
} -match near -result {0.0 0.0}

test transfer-4 {four levels are too few} -body {
    fits::transfer {-0.3 -0.1 0.1 0.3} {-0.3 -0.1 0.1 0.3}
} -returnCodes error -result {transfer: need at least 5 levels, got 4}

test transfer-5 {a garbled output fails} -body {
    fits::transfer $levels {0 0 0 0 nan 0 0 0 0}
} -returnCodes error -match glob -result {transfer: output: "nan" is not a finite number}

test transfer-6 {lists of unequal length fail} -body {
    fits::transfer $levels {0 1 2}
} -returnCodes error -match glob -result {transfer: lists differ in length*}

test transfer-7 {one level repeated can't give a cubic} -body {
    fits::transfer {0.2 0.2 0.2 0.2 0.2} {1 1 1 1 1}
} -returnCodes error -result {transfer: singular fit}

# pedestal

test pedestal-1 {a pedestal with a gain term} -body {
    set tracked [cubic $levels 0.0 0.87 0.0 0.0]
    set held {}
    foreach value $tracked {
        lappend held [expr {$value + 0.002 + 0.01 * $value}]
    }
    pick [fits::pedestal $tracked $held] pedestal pedestal_gain departure
} -match near -result {0.002 0.01 0.0}

test pedestal-2 {a pedestal that falls with the level} -body {
    set tracked [cubic $levels 0.0 0.87 0.0 0.0]
    set held {}
    foreach value $tracked {
        lappend held [expr {$value - 0.001 - 0.02 * $value}]
    }
    pick [fits::pedestal $tracked $held] pedestal pedestal_gain
} -match near -result {-0.001 -0.02}

test pedestal-3 {a garbled held value fails} -body {
    fits::pedestal {0 1 2} {0 x 2}
} -returnCodes error -result {pedestal: held: "x" is not a finite number}

test pedestal-4 {a curved pedestal comes back as a cubic, with its departure from a line} -body {
    set tracked [cubic $levels 0.0 0.87 0.0 0.0]
    set held {}
    foreach value $tracked {
        lappend held [expr {$value - 1e-4 + 0.01 * $value + 2e-3 * $value ** 2 - 4e-3 * $value ** 3}]
    }
    set result [fits::pedestal $tracked $held]
    list {*}[pick $result pedestal pedestal_gain pedestal_second pedestal_third] \
        [expr {[dict get $result departure] > 1e-5}]
} -match near -result {-1e-4 0.01 2e-3 -4e-3 1}

# level_delay

# 24 held samples of a sine at 0.31 of the rate through F(x) = 0.87 x - 0.008 x^3,
# with a delay polynomial in x, a small offset, a gain error and in-phase terms that
# the static curve lacks
proc delayed_samples {delay first second {cubic 0.0} {fourth 0.0} {sixth 0.0} {fifth 0.0}
        {square 0.0}} {
    set omega [expr {2 * acos(-1) * 0.31e6}]
    set result {{} {} {} {} {}}
    for {set k 3} {$k < 27} {incr k} {
        set t [expr {$k * 1e-6}]
        set x [expr {0.4 * sin($omega * $t)}]
        set s [expr {0.4 * $omega * cos($omega * $t)}]
        set f [expr {0.87 * $x - 0.008 * $x ** 3}]
        set g [expr {0.87 - 0.024 * $x ** 2}]
        set h [expr {$f + $g * $s * ($delay + $first * $x + $second * $x ** 2
            + $fourth * $x ** 4 + $sixth * $x ** 6) + 1e-5 + 1e-3 * $x
            + $square * $x ** 2 + $cubic * $x ** 3 + $fifth * $x ** 5}]
        foreach index {0 1 2 3 4} value [list $x $s $h $f $g] {
            lset result $index end+1 $value
        }
    }
    return $result
}

test delay-1 {a lagging sample with a delay that falls at both ends} -body {
    pick [fits::level_delay {*}[delayed_samples -9e-9 2e-11 -1.5e-9]] delay first second
} -match relative -result {-9e-9 2e-11 -1.5e-9}

test delay-2 {the signs of the level terms are kept} -body {
    pick [fits::level_delay {*}[delayed_samples 4e-9 -3e-10 2.5e-9]] delay first second
} -match relative -result {4e-9 -3e-10 2.5e-9}

test delay-7 {a cubic on the held samples is returned apart from the delay} -body {
    pick [fits::level_delay {*}[delayed_samples -9e-9 2e-11 -1.5e-9 2.2e-3]] \
        delay first second third
} -match relative -result {-9e-9 2e-11 -1.5e-9 2.2e-3}

test delay-8 {the cubic keeps its sign} -body {
    pick [fits::level_delay {*}[delayed_samples 4e-9 -3e-10 2.5e-9 -6e-4]] third
} -match relative -result -6e-4

test delay-9 {no cubic reads as none} -body {
    expr {abs([dict get [fits::level_delay {*}[delayed_samples -9e-9 2e-11 -1.5e-9]] third])
        < 1e-12}
} -result 1

test delay-10 {a delay that bends near full scale, and fifth- and second-order terms} -body {
    pick [fits::level_delay {*}[delayed_samples -8.6e-9 7e-11 -2.2e-9 3.4e-3 2.7e-8 -8e-8 \
        -9.8e-3 -1.7e-4]] delay first second fourth sixth square third fifth
} -match relative -result {-8.6e-9 7e-11 -2.2e-9 2.7e-8 -8e-8 -1.7e-4 3.4e-3 -9.8e-3}

test delay-11 {none of the higher terms reads as some} -body {
    set fit [fits::level_delay {*}[delayed_samples -9e-9 2e-11 -1.5e-9 2.2e-3]]
    list [expr {abs([dict get $fit fourth]) < 1e-15}] [expr {abs([dict get $fit sixth]) < 1e-14}] \
        [expr {abs([dict get $fit fifth]) < 1e-10}] [expr {abs([dict get $fit square]) < 1e-12}] \
        [expr {[dict get $fit residual_rms] < 1e-12}]
} -result {1 1 1 1 1}

test delay-3 {eleven samples are too few} -body {
    set values {1 2 3 4 5 6 7 8 9 10 11}
    fits::level_delay $values $values $values $values $values
} -returnCodes error -result {level_delay: need at least 12 samples, got 11}

test delay-4 {a missing held sample fails} -body {
    lassign [delayed_samples -9e-9 0 0] levels slopes held predicted gains
    fits::level_delay $levels $slopes [lrange $held 1 end] $predicted $gains
} -returnCodes error -match glob -result {level_delay: levels and held: lists differ in length*}

test delay-5 {a garbled slope fails} -body {
    lassign [delayed_samples -9e-9 0 0] levels slopes held predicted gains
    lset slopes 5 -nan
    fits::level_delay $levels $slopes $held $predicted $gains
} -returnCodes error -result {level_delay: slope: "-nan" is not a finite number}

test delay-6 {samples taken at rest carry no delay} -body {
    lassign [delayed_samples -9e-9 0 0] levels slopes held predicted gains
    fits::level_delay $levels [lrepeat 24 0.0] $held $predicted $gains
} -returnCodes error -result {level_delay: singular fit}

# settling_tau

proc step {tau final start count} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {$final + ($start - $final) * exp(-$t / $tau)}]
    }
    return [list $times $values]
}

test settling-1 {a falling step of 20 ns} -body {
    lassign [step 20e-9 -0.35 0.35 400] times values
    fits::settling_tau $times $values -0.35 0.014 0.0014
} -match near -result 20e-9

test settling-2 {a rising step of 35 ns} -body {
    lassign [step 35e-9 0.3 -0.3 500] times values
    fits::settling_tau $times $values 0.3 0.012 0.0012
} -match near -result 35e-9

test settling-3 {a settled tail that comes back into the window is not counted} -body {
    lassign [step 10e-9 0.0 0.1 200] times values
    lappend times 300e-9 301e-9
    lappend values 0.005 0.005
    fits::settling_tau $times $values 0.0 0.01 0.001
} -match near -result 10e-9

test settling-4 {a step that never enters the window fails} -body {
    lassign [step 20e-9 0.0 0.001 100] times values
    fits::settling_tau $times $values 0.0 0.1 0.01
} -returnCodes error -match glob -result {settling_tau: 0 points between*}

test settling-5 {the window's bounds must be ordered} -body {
    fits::settling_tau {0 1 2} {0 1 2} 0.0 0.001 0.01
} -returnCodes error -result {settling_tau: need 0 < lower < upper, got 0.01 and 0.001}

test settling-6 {an error that grows fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 20} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {0.002 * exp($i * 0.05)}]
    }
    fits::settling_tau $times $values 0.0 0.01 0.001
} -returnCodes error -result {settling_tau: the error grows in the window}

test settling-6b {an error that leaves the window upwards fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 20} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {0.002 * exp($i * 0.1)}]
    }
    fits::settling_tau $times $values 0.0 0.01 0.001
} -returnCodes error -result {settling_tau: the error is still above the window at the end}

# A falling step that overshoots by 0.2 V, passing through the window on the way down,
# and then settles back with a 15 ns time constant.
test settling-8 {an overshoot's pass through the window is not counted} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 400} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        if {$t < 60e-9} {
            lappend values [expr {0.35 - 0.9 * $t / 60e-9}]
        } else {
            lappend values [expr {-0.35 - 0.2 * exp(-($t - 60e-9) / 15e-9)}]
        }
    }
    fits::settling_tau $times $values -0.35 0.014 0.0014
} -match near -result 15e-9

test settling-9 {a step in the other direction with the same overshoot} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 400} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        if {$t < 60e-9} {
            lappend values [expr {-0.35 + 0.9 * $t / 60e-9}]
        } else {
            lappend values [expr {0.35 + 0.2 * exp(-($t - 60e-9) / 40e-9)}]
        }
    }
    fits::settling_tau $times $values 0.35 0.014 0.0014
} -match near -result 40e-9

test settling-7 {a garbled value fails} -body {
    fits::settling_tau {0 1 2} {0 inf 2} 0.0 0.1 0.01
} -returnCodes error -result {settling_tau: value: "inf" is not a finite number}

# feedthrough

proc hold_window {ratio phase} {
    set omega [expr {2.0 * acos(-1.0) * 200e3}]
    set times {}
    set inputs {}
    set outputs {}
    for {set i 0} {$i < 1000} {incr i} {
        set t [expr {1e-6 + $i * 10e-9}]
        lappend times $t
        lappend inputs [expr {0.4 * sin($omega * $t)}]
        lappend outputs [expr {0.3 + 20.0 * $t + $ratio * 0.4 * sin($omega * $t + $phase)}]
    }
    return [list $times $inputs $outputs]
}

test feedthrough-1 {an inverted feed-through is negative} -body {
    fits::feedthrough {*}[hold_window 1e-4 [expr {acos(-1.0)}]] 200e3
} -match near -result -1e-4

test feedthrough-2 {a feed-through in phase is positive, and the droop line is taken out} -body {
    fits::feedthrough {*}[hold_window 3e-4 0.0] 200e3
} -match near -result 3e-4

test feedthrough-3 {a quarter period out of phase reads zero} -body {
    fits::feedthrough {*}[hold_window 2e-4 [expr {acos(-1.0) / 2}]] 200e3
} -match near -result 0.0

test feedthrough-4 {no input sine fails} -body {
    lassign [hold_window 1e-4 0.0] times inputs outputs
    fits::feedthrough $times [lrepeat 1000 0.45] $outputs 200e3
} -returnCodes error -match glob -result {feedthrough: input sine of * V, need 1 mV or more}

# noise_by_block

set blocks {input_buffer *.xdut.xinbuf.* gate *.xdut.xgate.* core *.xdut.xcore.*}

test noise-1 {blocks add their devices in squares, generators are not counted again} -body {
    pick [fits::noise_by_block [read_case noise_listing.txt] $blocks] \
        total input_buffer gate core rest
} -match near -result {4.924429e-04 3.0e-4 3.0e-4 2.0e-4 1.5e-4}

test noise-2 {the first block that matches takes a device} -body {
    pick [fits::noise_by_block [read_case noise_listing.txt] \
        {everything *.xdut.* core *.xdut.xcore.*}] everything core rest
} -match near -result {4.69041576e-04 0.0 1.5e-4}

test noise-3 {a device left out of the listing breaks the total} -body {
    set text [read_case noise_listing.txt]
    set text [regsub -all -line {^onoise_total\.m\.xdut\.xcore\..*$} $text ""]
    fits::noise_by_block $text $blocks
} -returnCodes error -match glob -result {noise_by_block: devices add up to * the total is 0.0004924 V}

test noise-4 {no output total fails} -body {
    set text [regsub -line {^onoise_total = .*$} [read_case noise_listing.txt] ""]
    fits::noise_by_block $text $blocks
} -returnCodes error -result {noise_by_block: no onoise_total}

test noise-5 {a garbled value fails} -body {
    set text [string map {2.400000e-04 2.4e-0x4} [read_case noise_listing.txt]]
    fits::noise_by_block $text $blocks
} -returnCodes error -match glob -result {*is not a finite number}

test noise-6 {a line that is not a noise figure fails} -body {
    fits::noise_by_block "[read_case noise_listing.txt]\nNo. of Data Rows : 1" $blocks
} -returnCodes error -result {noise_by_block: unread line "No. of Data Rows : 1"}

test noise-7 {a listing without device totals fails} -body {
    fits::noise_by_block "onoise_total = 1e-4\ninoise_total = 1e-3" $blocks
} -returnCodes error -match glob -result {noise_by_block: no device totals*}

test noise-8 {an empty listing fails} -body {
    fits::noise_by_block "" $blocks
} -returnCodes error -result {noise_by_block: no onoise_total}

cleanupTests
