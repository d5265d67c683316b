# Parameter fits of the real-number model

package require Tcl 8.6-
package require meas
package provide fits 1.0

namespace eval fits {
    namespace export transfer pedestal level_delay settling_tau feedthrough noise_by_block
}

# Static transfer

proc fits::transfer {inputs outputs} {
    meas::same_length $inputs $outputs transfer
    if {[llength $inputs] < 5} {
        error "transfer: need at least 5 levels, got [llength $inputs]"
    }
    set inputs [meas::numbers $inputs "transfer: input"]
    set outputs [meas::numbers $outputs "transfer: output"]

    # Powers of a centred and scaled input keep the columns alike in size.
    set span [expr {max(abs([tcl::mathfunc::min {*}$inputs]),
        abs([tcl::mathfunc::max {*}$inputs]))}]
    if {$span == 0.0} {
        error "transfer: every input is zero"
    }
    set columns {{} {} {} {}}
    foreach x $inputs {
        set u [expr {$x / $span}]
        lset columns 0 end+1 1.0
        lset columns 1 end+1 $u
        lset columns 2 end+1 [expr {$u * $u}]
        lset columns 3 end+1 [expr {$u * $u * $u}]
    }
    lassign [meas::least_squares $columns $outputs transfer] c0 c1 c2 c3

    set result [dict create \
        offset $c0 \
        gain [expr {$c1 / $span}] \
        second [expr {$c2 / $span ** 2}] \
        third [expr {$c3 / $span ** 3}]]
    set sum 0.0
    foreach x $inputs y $outputs {
        set fitted [expr {[dict get $result offset] + [dict get $result gain] * $x
            + [dict get $result second] * $x ** 2 + [dict get $result third] * $x ** 3}]
        set sum [expr {$sum + ($y - $fitted) ** 2}]
    }
    dict set result residual_rms [expr {sqrt($sum / [llength $inputs])}]
    return $result
}

# Held minus tracked, as a cubic in the tracked value, and its largest departure
# from a straight line

proc fits::pedestal {tracked held} {
    meas::same_length $tracked $held pedestal
    set steps {}
    foreach before $tracked after $held {
        lappend steps [expr {[meas::finite $after "pedestal: held"]
            - [meas::finite $before "pedestal: tracked"]}]
    }
    set cubic [transfer $tracked $steps]
    set line [meas::fit_line $tracked $steps]
    return [dict create \
        pedestal [dict get $cubic offset] \
        pedestal_gain [dict get $cubic gain] \
        pedestal_second [dict get $cubic second] \
        pedestal_third [dict get $cubic third] \
        departure [dict get $line max_residual]]
}

# Delay of the held samples as a polynomial in the level, and the level terms that
# held samples of a moving input carry beyond the static curve
#
# A held sample taken while the input moves at slope s reads F(x) + F'(x) s delay(x),
# with F the static transfer. The delay takes even powers up to the sixth beside the
# first, because it bends near both ends of the range. The in-phase part takes x^2,
# x^3 and x^5. A constant and a gain term are fitted too, so a small error of F does
# not land in the delay.

proc fits::level_delay {levels slopes held predicted gains} {
    foreach {list name} [list $slopes slopes $held held $predicted predicted $gains gains] {
        meas::same_length $levels $list "level_delay: levels and $name"
    }
    if {[llength $levels] < 12} {
        error "level_delay: need at least 12 samples, got [llength $levels]"
    }
    set levels [meas::numbers $levels "level_delay: level"]
    set slopes [meas::numbers $slopes "level_delay: slope"]
    set held [meas::numbers $held "level_delay: held"]
    set predicted [meas::numbers $predicted "level_delay: predicted"]
    set gains [meas::numbers $gains "level_delay: gain"]

    # Scaled level and slope keep the columns alike in size.
    set span 0.0
    set rate 0.0
    foreach x $levels s $slopes g $gains {
        set span [expr {max($span, abs($x))}]
        set rate [expr {max($rate, abs($g * $s))}]
    }
    if {$span == 0.0 || $rate == 0.0} {
        error "level_delay: singular fit"
    }
    set in_phase {0 1 2 3 5}
    set delay_powers {0 1 2 4 6}
    set columns [lrepeat [expr {[llength $in_phase] + [llength $delay_powers]}] {}]
    set errors {}
    foreach x $levels s $slopes h $held f $predicted g $gains {
        set u [expr {$x / $span}]
        set v [expr {$g * $s / $rate}]
        set index 0
        foreach power $in_phase {
            lset columns $index end+1 [expr {$u ** $power}]
            incr index
        }
        foreach power $delay_powers {
            lset columns $index end+1 [expr {$v * $u ** $power}]
            incr index
        }
        lappend errors [expr {$h - $f}]
    }
    set coefficients [meas::least_squares $columns $errors level_delay]

    set sum 0.0
    foreach e $errors row [lsearch -all $errors *] {
        set fitted 0.0
        foreach column $columns c $coefficients {
            set fitted [expr {$fitted + $c * [lindex $column $row]}]
        }
        set sum [expr {$sum + ($e - $fitted) ** 2}]
    }

    set result [dict create]
    foreach power $in_phase c [lrange $coefficients 0 4] \
            name {constant gain square third fifth} {
        dict set result $name [expr {$c / $span ** $power}]
    }
    foreach power $delay_powers c [lrange $coefficients 5 end] \
            name {delay first second fourth sixth} {
        dict set result $name [expr {$c / $rate / $span ** $power}]
    }
    dict set result residual_rms [expr {sqrt($sum / [llength $errors])}]
    return $result
}

# Tail time constant of a step

proc fits::settling_tau {times values final upper lower} {
    meas::same_length $times $values settling_tau
    set times [meas::numbers $times "settling_tau: time"]
    set values [meas::numbers $values "settling_tau: value"]
    set final [meas::finite $final "settling_tau: final value"]
    set upper [meas::finite $upper "settling_tau: upper error"]
    set lower [meas::finite $lower "settling_tau: lower error"]
    if {!($lower > 0.0 && $upper > $lower)} {
        error "settling_tau: need 0 < lower < upper, got $lower and $upper"
    }

    # The window opens after the error's last excursion above it, because an output
    # that overshoots passes through it on the way, and closes at the first point
    # below it, so noise on a settled tail can't add points.
    set errors {}
    set last_above -1
    foreach value $values {
        set error [expr {abs($value - $final)}]
        if {$error > $upper} {
            set last_above [llength $errors]
        }
        lappend errors $error
    }
    if {$last_above == [llength $errors] - 1} {
        error "settling_tau: the error is still above the window at the end"
    }
    set window_times {}
    set logs {}
    foreach time [lrange $times $last_above+1 end] error [lrange $errors $last_above+1 end] {
        if {$error < $lower} {
            break
        }
        lappend window_times $time
        lappend logs [expr {log($error)}]
    }
    if {[llength $window_times] < 3} {
        error "settling_tau: [llength $window_times] points between\
            $lower and $upper, need 3"
    }
    set slope [dict get [meas::fit_line $window_times $logs] slope]
    if {$slope >= 0.0} {
        error "settling_tau: the error grows in the window"
    }
    return [expr {-1.0 / $slope}]
}

# Signed ratio of the output's sine to the input's over the same window. A full-scale
# input is expected, so an input below 1 mV is taken as missing.

proc fits::feedthrough {times inputs outputs frequency} {
    set input [meas::fit_sine_line $times $inputs $frequency]
    set output [meas::fit_sine_line $times $outputs $frequency]
    set amplitude [dict get $input amplitude]
    if {$amplitude < 1e-3} {
        error "feedthrough: input sine of [format %.3g $amplitude] V, need 1 mV or more"
    }
    set phase [expr {[dict get $output phase] - [dict get $input phase]}]
    return [expr {[dict get $output amplitude] / $amplitude * cos($phase)}]
}

# Integrated .noise by block
#
# Reads the lines "name = value" that ngspice prints for the noise2 plot, run with a
# points-per-summary count so that each device's total is there. A device's total is
# a name that no other name extends, the generators within it being that name with
# "." or "_" and a suffix. Each block is a pattern matched against the device names.

proc fits::noise_by_block {text blocks} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(onoise_total\S*)\s*=\s*(\S+)$} $line -> name value]} {
            if {[regexp {^inoise_total\S*\s*=\s*\S+$} $line]} {
                continue
            }
            error "noise_by_block: unread line \"$line\""
        }
        dict set values $name [meas::finite $value "noise_by_block: $name"]
    }
    if {![dict exists $values onoise_total]} {
        error "noise_by_block: no onoise_total"
    }
    set total [dict get $values onoise_total]

    set devices {}
    foreach name [lsort [dict keys $values]] {
        if {$name eq "onoise_total"} {
            continue
        }
        set generator 0
        foreach cut [regexp -all -indices -inline {[._]} $name] {
            set prefix [string range $name 0 [lindex $cut 0]-1]
            if {$prefix ne "onoise_total" && [dict exists $values $prefix]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            lappend devices $name
        }
    }
    if {[llength $devices] == 0} {
        error "noise_by_block: no device totals, was .noise run with a summary count?"
    }

    set squares [dict create rest 0.0]
    dict for {block pattern} $blocks {
        dict set squares $block 0.0
    }
    set sum 0.0
    foreach name $devices {
        set square [expr {[dict get $values $name] ** 2}]
        set sum [expr {$sum + $square}]
        set home rest
        dict for {block pattern} $blocks {
            if {[string match $pattern $name]} {
                set home $block
                break
            }
        }
        dict set squares $home [expr {[dict get $squares $home] + $square}]
    }

    # The devices must add up to the total, or some were read wrongly.
    if {abs(sqrt($sum) - $total) > 0.01 * $total} {
        error "noise_by_block: devices add up to [format %.4g [expr {sqrt($sum)}]] V,\
            the total is [format %.4g $total] V"
    }

    set result [dict create total $total]
    dict for {block square} $squares {
        dict set result $block [expr {sqrt($square)}]
    }
    return $result
}
