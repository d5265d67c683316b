# Measurements on ngspice wrdata waveforms for the wacsf post scripts.

package require Tcl 8.6-
package provide meas 1.0

namespace eval meas {
    namespace export read_table column sample spectrum bins_dbfs settling_error \
        fit_sine_line fit_line report
}

# Input checks

proc meas::Finite {text what} {
    if {![string is double -strict $text]
            || [catch {expr {double($text)}} value]
            || !(abs($value) < Inf)} {
        error "$what: \"$text\" is not a finite number"
    }
    return $value
}

proc meas::Numbers {list what} {
    set values {}
    foreach item $list {
        lappend values [Finite $item $what]
    }
    return $values
}

proc meas::SameLength {first second what} {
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

    # Only plain decimal numbers pass, so nan, inf and hex are caught here
    # even though Tcl itself would accept them as doubles.
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set width 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        set row {}
        foreach token $tokens {
            if {![regexp $pattern $token]} {
                error "read_table: $path line $lineNumber: \"$token\" is not a number"
            }
            lappend row [Finite $token "read_table: $path line $lineNumber"]
        }
        if {$width == 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "read_table: $path line $lineNumber has [llength $row] columns, expected $width"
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
    SameLength $times $values sample
    if {[llength $times] == 0} {
        error "sample: empty waveform"
    }
    if {[llength $at] == 0} {
        error "sample: no sample times"
    }
    set times [Numbers $times "sample: time"]
    set values [Numbers $values "sample: value"]
    set at [Numbers $at "sample: requested time"]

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

        # bisect for times(low) <= time <= times(high)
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

# Spectrum

proc meas::Fft {real imaginary} {
    set count [llength $real]

    # bit-reversed order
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

    # Twiddles at 0 and a quarter turn are set exactly so that an ideal
    # tone leaves the other bins at exactly zero.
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

    # butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set step [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set wr [lindex $cosines [expr {$k * $step}]]
                set wi [lindex $sines [expr {$k * $step}]]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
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
    set samples [Numbers $samples "spectrum: sample"]
    set nyquist [expr {$count / 2}]
    if {$signal_bin ne ""} {
        if {![string is integer -strict $signal_bin]
                || $signal_bin < 1 || $signal_bin > $nyquist} {
            error "spectrum: signal bin \"$signal_bin\" outside 1 to $nyquist"
        }
    }

    set zeros [lrepeat $count 0.0]
    lassign [Fft $samples $zeros] real imaginary

    # one-sided power, Nyquist bin once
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

    # An ideal tone leaves every other bin at exactly zero. We report 400 dB
    # for both figures then rather than divide by zero.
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
    set samples [Numbers $samples "bins_dbfs: sample"]
    set full_scale [Finite $full_scale "bins_dbfs: full scale"]
    if {$full_scale <= 0.0} {
        error "bins_dbfs: full scale must be positive"
    }

    lassign [Fft $samples [lrepeat $count 0.0]] real imaginary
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

# Held samples

proc meas::settling_error {held reference} {
    SameLength $held $reference settling_error
    if {[llength $held] == 0} {
        error "settling_error: no samples"
    }
    set held [Numbers $held "settling_error: held sample"]
    set reference [Numbers $reference "settling_error: reference"]
    set worst 0.0
    foreach value $held expected $reference {
        set difference [expr {abs($value - $expected)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# Fits

# least squares by modified Gram-Schmidt
proc meas::LeastSquares {columns target what} {
    # A column whose new part is tiny beside the longest column is taken as
    # dependent, so a sine sampled only at its zero crossings is refused.
    set longest 0.0
    foreach column $columns {
        set longest [expr {max($longest, sqrt([Dot $column $column]))}]
    }

    set basis {}
    set upper {}
    set rest $target
    set projections {}
    foreach column $columns {
        set vector $column
        set row {}
        foreach base $basis {
            set r [Dot $base $vector]
            lappend row $r
            set vector [Axpy [expr {-$r}] $base $vector]
        }
        set diagonal [expr {sqrt([Dot $vector $vector])}]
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
        set z [Dot $base $rest]
        lappend projections $z
        set rest [Axpy [expr {-$z}] $base $rest]
    }

    # back substitution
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

proc meas::Dot {first second} {
    set sum 0.0
    foreach x $first y $second {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc meas::Axpy {scale x y} {
    set result {}
    foreach a $x b $y {
        lappend result [expr {$b + $scale * $a}]
    }
    return $result
}

proc meas::fit_sine_line {times values frequency} {
    SameLength $times $values fit_sine_line
    if {[llength $times] < 5} {
        error "fit_sine_line: need at least 5 points, got [llength $times]"
    }
    set times [Numbers $times "fit_sine_line: time"]
    set values [Numbers $values "fit_sine_line: value"]
    set frequency [Finite $frequency "fit_sine_line: frequency"]
    if {$frequency <= 0.0} {
        error "fit_sine_line: frequency must be positive"
    }

    # Time for the line term is centred and scaled to -1..1, because raw
    # times near 1e-6 s make that column tiny beside the constant one.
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
    lassign [LeastSquares [list $sines $cosines $ones $ramp] $values fit_sine_line] \
        a b level tilt

    set sum 0.0
    foreach value $values s $sines c $cosines r $ramp {
        set residual [expr {$value - ($a * $s + $b * $c + $level + $tilt * $r)}]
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
    SameLength $x $y fit_line
    if {[llength $x] < 3} {
        error "fit_line: need at least 3 points, got [llength $x]"
    }
    set x [Numbers $x "fit_line: x"]
    set y [Numbers $y "fit_line: y"]
    if {[tcl::mathfunc::min {*}$x] == [tcl::mathfunc::max {*}$x]} {
        error "fit_line: every x is equal"
    }

    set count [llength $x]
    set meanX [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach u $x v $y {
        set sxx [expr {$sxx + ($u - $meanX) ** 2}]
        set sxy [expr {$sxy + ($u - $meanX) * ($v - $meanY)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$meanY - $slope * $meanX}]

    set worst -1.0
    set worstIndex -1
    set index 0
    foreach u $x v $y {
        set residual [expr {abs($v - ($meanY + $slope * ($u - $meanX)))}]
        if {$residual > $worst} {
            set worst $residual
            set worstIndex $index
        }
        incr index
    }
    return [dict create slope $slope intercept $intercept \
        max_residual $worst max_index $worstIndex]
}

# Results

proc meas::report {name value} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "report: bad figure name \"$name\""
    }
    set value [Finite $value "report: $name"]
    puts stdout "$name = [format %.6g $value]"
}
