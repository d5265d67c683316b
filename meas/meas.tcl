# Measurement package of the benches

package require Tcl 8.6-
package provide meas 1.0

namespace eval meas {
    namespace export read_table column sample spectrum bins_dbfs harmonics hold_ends settling_error \
        fit_sine_line fit_line report
}

# Input checks

proc meas::finite {text what} {
    if {![string is double -strict $text]
            || [catch {expr {double($text)}} value]
            || !(abs($value) < Inf)} {
        error "$what: \"$text\" is not a finite number"
    }
    return $value
}

proc meas::numbers {list what} {
    set values {}
    foreach item $list {
        lappend values [finite $item $what]
    }
    return $values
}

proc meas::same_length {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what: lists differ in length ([llength $first] and [llength $second])"
    }
}

# Waveform files

proc meas::read_table {path} {
    if {![file isfile $path]} {
        error "read_table: no such file \"$path\""
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # Accept plain decimals only, because Tcl takes nan, inf and hex as doubles.
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        set row {}
        foreach token $tokens {
            if {![regexp $pattern $token]} {
                error "read_table: $path line $line_number: \"$token\" is not a number"
            }
            lappend row [finite $token "read_table: $path line $line_number"]
        }
        if {$width == 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "read_table: $path line $line_number has [llength $row] columns, expected $width"
        }
        lappend rows $row
    }

    if {[llength $rows] == 0} {
        error "read_table: $path holds no data"
    }
    return $rows
}

proc meas::column {rows index} {
    if {[llength $rows] == 0} {
        error "column: no rows"
    }
    if {![string is integer -strict $index] || $index < 0} {
        error "column: bad index \"$index\""
    }
    set values {}
    foreach row $rows {
        if {$index >= [llength $row]} {
            error "column: index $index out of range for a row of [llength $row]"
        }
        lappend values [lindex $row $index]
    }
    return $values
}

proc meas::sample {times values at} {
    same_length $times $values sample
    if {[llength $times] == 0} {
        error "sample: empty waveform"
    }
    if {[llength $at] == 0} {
        error "sample: no sample times"
    }
    set times [numbers $times "sample: time"]
    set values [numbers $values "sample: value"]
    set at [numbers $at "sample: requested time"]

    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "sample: times not strictly increasing at $time"
        }
        set previous $time
    }

    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    foreach time $at {
        if {$time < $first || $time > $last} {
            error "sample: time $time outside the waveform ($first to $last)"
        }

        # Bisection search
        set low 0
        set high [expr {[llength $times] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $time} {
                set low $middle
            } else {
                set high $middle
            }
        }

        set t0 [lindex $times $low]
        set t1 [lindex $times $high]
        set v0 [lindex $values $low]
        set v1 [lindex $values $high]
        if {$high == $low} {
            lappend result $v0
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Spectrum of held samples

proc meas::fft {real imaginary} {
    set count [llength $real]

    # Bit-reversed order
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Set the twiddles at 0 and a quarter turn exactly, so that an ideal tone
    # leaves the other bins at zero.
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        if {$k == 0} {
            lappend cosines 1.0
            lappend sines 0.0
        } elseif {4 * $k == $count} {
            lappend cosines 0.0
            lappend sines -1.0
        } else {
            set angle [expr {-2.0 * $pi * $k / $count}]
            lappend cosines [expr {cos($angle)}]
            lappend sines [expr {sin($angle)}]
        }
    }

    # Butterfly passes
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set step [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set twiddle_real [lindex $cosines [expr {$k * $step}]]
                set twiddle_imaginary [lindex $sines [expr {$k * $step}]]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real [expr {$twiddle_real * $bottom_real - $twiddle_imaginary * $bottom_imaginary}]
                set product_imaginary [expr {$twiddle_real * $bottom_imaginary + $twiddle_imaginary * $bottom_real}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $top [expr {$top_real + $product_real}]
                lset imaginary $top [expr {$top_imaginary + $product_imaginary}]
                lset real $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

proc meas::spectrum {samples {signal_bin ""}} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "spectrum: record length $count is not a power of two of at least 16"
    }
    set samples [numbers $samples "spectrum: sample"]
    set nyquist [expr {$count / 2}]
    if {$signal_bin ne ""} {
        if {![string is integer -strict $signal_bin]
                || $signal_bin < 1 || $signal_bin > $nyquist} {
            error "spectrum: signal bin \"$signal_bin\" outside 1 to $nyquist"
        }
    }

    set zeros [lrepeat $count 0.0]
    lassign [fft $samples $zeros] real imaginary

    # One-sided power, Nyquist once
    set power {}
    for {set k 1} {$k <= $nyquist} {incr k} {
        set squared [expr {[lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2}]
        lappend power [expr {$k == $nyquist ? $squared : 2.0 * $squared}]
    }

    if {$signal_bin eq ""} {
        set signal_bin 1
        for {set k 2} {$k <= $nyquist} {incr k} {
            if {[lindex $power $k-1] > [lindex $power $signal_bin-1]} {
                set signal_bin $k
            }
        }
    }
    set signal [lindex $power $signal_bin-1]
    if {$signal <= 0.0} {
        error "spectrum: no signal in bin $signal_bin"
    }

    set spur_bin 0
    set spur -1.0
    set noise 0.0
    for {set k 1} {$k <= $nyquist} {incr k} {
        if {$k == $signal_bin} {
            continue
        }
        set value [lindex $power $k-1]
        set noise [expr {$noise + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }

    # Report 400 dB for an ideal tone, to avoid dividing by zero.
    if {$noise == 0.0} {
        set sfdr 400.0
        set sndr 400.0
    } else {
        set sfdr [expr {10.0 * log10($signal / $spur)}]
        set sndr [expr {10.0 * log10($signal / $noise)}]
    }
    return [dict create signal_bin $signal_bin spur_bin $spur_bin \
        sfdr_db $sfdr sndr_db $sndr]
}

# Amplitude of each bin from DC to Nyquist in dB against a full-scale sine of peak
# full_scale. An empty bin reads -400 dB rather than minus infinity.
proc meas::bins_dbfs {samples full_scale} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "bins_dbfs: record length $count is not a power of two of at least 16"
    }
    set samples [numbers $samples "bins_dbfs: sample"]
    set full_scale [finite $full_scale "bins_dbfs: full scale"]
    if {$full_scale <= 0.0} {
        error "bins_dbfs: full scale must be positive"
    }

    lassign [fft $samples [lrepeat $count 0.0]] real imaginary
    set nyquist [expr {$count / 2}]
    set result {}
    for {set k 0} {$k <= $nyquist} {incr k} {
        set magnitude [expr {hypot([lindex $real $k], [lindex $imaginary $k]) / $count}]

        # DC and Nyquist have no mirror bin
        if {$k != 0 && $k != $nyquist} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        if {$magnitude == 0.0} {
            lappend result -400.0
        } else {
            lappend result [expr {20.0 * log10($magnitude / $full_scale)}]
        }
    }
    return $result
}

# Level of each harmonic from the second to the highest order against the signal, in
# dBc, with the bin it folds into: a list of order, bin and level. A harmonic that folds
# onto the signal can't be told apart from it, so it is an error. An empty bin reads
# -400 dBc.
proc meas::harmonics {samples signal_bin highest} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "harmonics: record length $count is not a power of two of at least 16"
    }
    set samples [numbers $samples "harmonics: sample"]
    set nyquist [expr {$count / 2}]
    if {![string is integer -strict $signal_bin] || $signal_bin < 1 || $signal_bin >= $nyquist} {
        error "harmonics: signal bin \"$signal_bin\" outside 1 to [expr {$nyquist - 1}]"
    }
    if {![string is integer -strict $highest] || $highest < 2} {
        error "harmonics: highest order \"$highest\" is not a whole number of at least 2"
    }

    set levels [bins_dbfs $samples 1.0]
    set signal [lindex $levels $signal_bin]
    if {$signal == -400.0} {
        error "harmonics: no signal in bin $signal_bin"
    }

    set result {}
    for {set order 2} {$order <= $highest} {incr order} {
        set bin [expr {($order * $signal_bin) % $count}]
        if {$bin > $nyquist} {
            set bin [expr {$count - $bin}]
        }
        if {$bin == $signal_bin} {
            error "harmonics: order $order folds onto bin $bin"
        }
        set level [lindex $levels $bin]
        if {$level != -400.0} {
            set level [expr {$level - $signal}]
        }
        lappend result $order $bin $level
    }
    return $result
}

# Held samples

# The benches read a held sample 10 ns before the end of each hold. Holds start on the
# falling clock edge at whole periods and last half a period.
proc meas::hold_ends {period first count} {
    set period [finite $period "hold_ends: period"]
    if {$period <= 0.0} {
        error "hold_ends: period must be positive"
    }
    foreach {value name} [list $first "first period" $count count] {
        if {![string is integer -strict $value] || $value < 0} {
            error "hold_ends: $name \"$value\" is not a whole number"
        }
    }
    set ends {}
    for {set k $first} {$k < $first + $count} {incr k} {
        lappend ends [expr {$k * $period + $period / 2 - 10e-9}]
    }
    return $ends
}

proc meas::settling_error {held reference} {
    same_length $held $reference settling_error
    if {[llength $held] == 0} {
        error "settling_error: no samples"
    }
    set held [numbers $held "settling_error: held sample"]
    set reference [numbers $reference "settling_error: reference"]
    set worst 0.0
    foreach value $held expected $reference {
        set difference [expr {abs($value - $expected)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# Line and sine fits

# Least squares by modified Gram-Schmidt
proc meas::least_squares {columns target what} {
    # Refuse a column whose new part is tiny beside the longest one, so that a
    # sine sampled only at its zero crossings fails.
    set longest 0.0
    foreach column $columns {
        set longest [expr {max($longest, sqrt([dot $column $column]))}]
    }

    set basis {}
    set upper {}
    set rest $target
    set projections {}
    foreach column $columns {
        set vector $column
        set row {}
        foreach base $basis {
            set overlap [dot $base $vector]
            lappend row $overlap
            set vector [add_scaled [expr {-$overlap}] $base $vector]
        }
        set diagonal [expr {sqrt([dot $vector $vector])}]
        if {$diagonal <= 1e-9 * $longest} {
            error "$what: singular fit"
        }
        lappend row $diagonal
        lappend upper $row
        set base {}
        foreach x $vector {
            lappend base [expr {$x / $diagonal}]
        }
        lappend basis $base
        set projection [dot $base $rest]
        lappend projections $projection
        set rest [add_scaled [expr {-$projection}] $base $rest]
    }

    # Back substitution
    set count [llength $columns]
    set coefficients [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $projections $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $upper $j $i] * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / [lindex $upper $i $i]}]
    }
    return $coefficients
}

proc meas::dot {first second} {
    set sum 0.0
    foreach x $first y $second {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc meas::add_scaled {scale x y} {
    set result {}
    foreach a $x b $y {
        lappend result [expr {$b + $scale * $a}]
    }
    return $result
}

proc meas::fit_sine_line {times values frequency} {
    same_length $times $values fit_sine_line
    if {[llength $times] < 5} {
        error "fit_sine_line: need at least 5 points, got [llength $times]"
    }
    set times [numbers $times "fit_sine_line: time"]
    set values [numbers $values "fit_sine_line: value"]
    set frequency [finite $frequency "fit_sine_line: frequency"]
    if {$frequency <= 0.0} {
        error "fit_sine_line: frequency must be positive"
    }

    # Centre and scale the line term's time to -1..1, because raw times near
    # 1e-6 s make that column tiny beside the constant one.
    set earliest [tcl::mathfunc::min {*}$times]
    set latest [tcl::mathfunc::max {*}$times]
    set centre [expr {($earliest + $latest) / 2.0}]
    set scale [expr {($latest - $earliest) / 2.0}]
    if {$scale == 0.0} {
        error "fit_sine_line: singular fit, every time is equal"
    }

    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set sines {}
    set cosines {}
    set ones {}
    set ramp {}
    foreach time $times {
        lappend sines [expr {sin($omega * $time)}]
        lappend cosines [expr {cos($omega * $time)}]
        lappend ones 1.0
        lappend ramp [expr {($time - $centre) / $scale}]
    }
    lassign [least_squares [list $sines $cosines $ones $ramp] $values fit_sine_line] \
        a b level tilt

    set sum 0.0
    foreach value $values sine $sines cosine $cosines line $ramp {
        set residual [expr {$value - ($a * $sine + $b * $cosine + $level + $tilt * $line)}]
        set sum [expr {$sum + $residual * $residual}]
    }

    set slope [expr {$tilt / $scale}]
    return [dict create \
        amplitude [expr {hypot($a, $b)}] \
        phase [expr {atan2($b, $a)}] \
        offset [expr {$level - $slope * $centre}] \
        slope $slope \
        residual_rms [expr {sqrt($sum / [llength $values])}]]
}

proc meas::fit_line {x y} {
    same_length $x $y fit_line
    if {[llength $x] < 3} {
        error "fit_line: need at least 3 points, got [llength $x]"
    }
    set x [numbers $x "fit_line: x"]
    set y [numbers $y "fit_line: y"]
    if {[tcl::mathfunc::min {*}$x] == [tcl::mathfunc::max {*}$x]} {
        error "fit_line: every x is equal"
    }

    set count [llength $x]
    set mean_x [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach u $x v $y {
        set sxx [expr {$sxx + ($u - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($u - $mean_x) * ($v - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    set worst -1.0
    set worst_index -1
    set index 0
    foreach u $x v $y {
        set residual [expr {abs($v - ($mean_y + $slope * ($u - $mean_x)))}]
        if {$residual > $worst} {
            set worst $residual
            set worst_index $index
        }
        incr index
    }
    return [dict create slope $slope intercept $intercept \
        max_residual $worst max_index $worst_index]
}

# Printed figures

proc meas::report {name value} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "report: bad figure name \"$name\""
    }
    set value [finite $value "report: $name"]
    puts stdout "$name = [format %.6g $value]"
}
