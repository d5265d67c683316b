package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases meas]
lappend auto_path [file join $root meas]
package require meas

# Numbers within 1e-9, words exactly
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

# Record of dc plus sines
proc record {count dc args} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set value $dc
        foreach term $args {
            lassign $term bin amplitude phase
            if {$phase eq ""} {
                set phase 0.0
            }
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $i / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Sine plus line, 200 kHz
proc sine_line {times a b c d} {
    set omega [expr {2.0 * acos(-1.0) * 200e3}]
    set values {}
    foreach t $times {
        lappend values [expr {$a * sin($omega * $t) + $b * cos($omega * $t) + $c + $d * $t}]
    }
    return $values
}

proc span {start step count} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
    return $times
}

proc pick {dictionary args} {
    set values {}
    foreach key $args {
        lappend values $key [dict get $dictionary $key]
    }
    return $values
}

# Tests of package

test package-1.1 {version and exported procedures} -body {
    list [package present meas] [lsort [namespace eval ::meas {namespace export}]]
} -result {1.0 {bins_dbfs column fit_line fit_sine_line harmonics hold_ends read_table report sample settling_error spectrum}}

test package-1.2 {post script idiom from the project root with a relative path} -body {
    exec [info nameofexecutable] << [list apply {{root} {
        cd $root
        lappend ::auto_path [file join . meas]
        package require meas
        meas::report loaded 1
    }} $root]
} -result {loaded = 1}

# Tests of read_table

test read_table-1.1 {wrdata file with trailing blanks} -body {
    meas::read_table [file join $cases wave.txt]
} -result {{0.0 0.1 2.0} {1e-7 0.15 -2.0} {2e-7 0.25 0.004}}

test read_table-1.2 {missing file} -body {
    meas::read_table [file join $cases missing.txt]
} -returnCodes error -match glob -result {*no such file*}

test read_table-1.3 {empty file} -body {
    meas::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*no data*}

test read_table-1.4 {blank lines only} -body {
    meas::read_table [file join $cases blank.txt]
} -returnCodes error -match glob -result {*no data*}

test read_table-1.5 {nan in a row} -body {
    meas::read_table [file join $cases nan.txt]
} -returnCodes error -match glob -result {*line 2*"nan" is not a number}

test read_table-1.6 {inf in a row} -body {
    meas::read_table [file join $cases inf.txt]
} -returnCodes error -match glob -result {*line 2*"inf" is not a number}

test read_table-1.7 {ragged rows} -body {
    meas::read_table [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*line 2 has 3 columns, expected 2}

test read_table-1.8 {header line} -body {
    meas::read_table [file join $cases header.txt]
} -returnCodes error -match glob -result {*line 1*"time" is not a number}

test read_table-1.9 {garbled number} -body {
    meas::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 2*"1.5e-01x" is not a number}

test read_table-1.10 {directory instead of a file} -body {
    meas::read_table $cases
} -returnCodes error -match glob -result {*no such file*}

# Tests of column

test column-1.1 {first and last columns} -body {
    set rows [meas::read_table [file join $cases wave.txt]]
    list [meas::column $rows 0] [meas::column $rows 2]
} -result {{0.0 1e-7 2e-7} {2.0 -2.0 0.004}}

test column-1.2 {index one past the last column} -body {
    meas::column {{1 2 3} {4 5 6}} 3
} -returnCodes error -match glob -result {*out of range*}

test column-1.3 {negative index} -body {
    meas::column {{1 2 3}} -1
} -returnCodes error -match glob -result {*bad index*}

test column-1.4 {index not an integer} -body {
    meas::column {{1 2 3}} one
} -returnCodes error -match glob -result {*bad index*}

test column-1.5 {no rows} -body {
    meas::column {} 0
} -returnCodes error -match glob -result {*no rows*}

test column-1.6 {short row among long ones} -body {
    meas::column {{1 2 3} {4 5}} 2
} -returnCodes error -match glob -result {*out of range*}

# Tests of sample

test sample-1.1 {between points, rising and falling segments} -body {
    meas::sample {0 1 3} {0 10 -10} {0.5 2 2.5}
} -match near -result {5.0 0.0 -5.0}

test sample-1.2 {exactly on the first, last and an inner point} -body {
    meas::sample {0 1 3} {0 10 -10} {0 3 1}
} -match near -result {0.0 -10.0 10.0}

test sample-1.3 {microsecond times} -body {
    meas::sample {1e-6 2e-6 4e-6} {0.2 0.4 0.0} {1.25e-6 3.5e-6}
} -match near -result {0.25 0.1}

test sample-1.4 {before the first point} -body {
    meas::sample {0 1 3} {0 10 -10} {-0.001}
} -returnCodes error -match glob -result {*outside*}

test sample-1.5 {after the last point} -body {
    meas::sample {0 1 3} {0 10 -10} {3.001}
} -returnCodes error -match glob -result {*outside*}

test sample-1.6 {unequal lengths} -body {
    meas::sample {0 1 3} {0 10} {0.5}
} -returnCodes error -match glob -result {*differ in length*}

test sample-1.7 {repeated time} -body {
    meas::sample {0 1 1 3} {0 10 11 -10} {0.5}
} -returnCodes error -match glob -result {*not strictly increasing*}

test sample-1.8 {decreasing times} -body {
    meas::sample {3 1 0} {0 10 -10} {0.5}
} -returnCodes error -match glob -result {*not strictly increasing*}

test sample-1.9 {empty waveform} -body {
    meas::sample {} {} {0.5}
} -returnCodes error -match glob -result {*empty*}

test sample-1.10 {no requested times} -body {
    meas::sample {0 1} {0 1} {}
} -returnCodes error -match glob -result {*no sample times*}

test sample-1.11 {garbled value} -body {
    meas::sample {0 1} {0 x} {0.5}
} -returnCodes error -match glob -result {*"x" is not a finite number}

# Tests of spectrum

test spectrum-1.1 {third harmonic 60 dB down, bin 29 of 64} -body {
    meas::spectrum [record 64 0.0 {29 1.0} {87 1e-3 0.3}]
} -match near -result {signal_bin 29 spur_bin 23 sfdr_db 60.0 sndr_db 60.0}

test spectrum-1.2 {third and fifth harmonics, sndr from both} -body {
    meas::spectrum [record 64 0.0 {29 1.0} {87 1e-3} [list 145 [expr {10 ** -3.3}]]]
} -match near -result {signal_bin 29 spur_bin 23 sfdr_db 60.0 sndr_db 59.02677206291305}

test spectrum-1.3 {spur at bin 3 larger than at bin 5} -body {
    meas::spectrum [record 64 0.0 {29 1.0} {3 1e-3} {5 5e-4}]
} -match near -result {signal_bin 29 spur_bin 3 sfdr_db 60.0 sndr_db 59.03089986991944}

test spectrum-1.4 {spur at bin 5 larger than at bin 3} -body {
    meas::spectrum [record 64 0.0 {29 1.0} {3 5e-4} {5 1e-3}]
} -match near -result {signal_bin 29 spur_bin 5 sfdr_db 60.0 sndr_db 59.03089986991944}

test spectrum-1.5 {dc offset larger than the tone is ignored} -body {
    meas::spectrum [record 64 2.0 {29 1.0} {87 1e-3 0.3}]
} -match near -result {signal_bin 29 spur_bin 23 sfdr_db 60.0 sndr_db 60.0}

test spectrum-1.6 {signal bin given equals the one found} -body {
    meas::spectrum [record 64 0.0 {29 1.0} {87 1e-3}] 29
} -match near -result {signal_bin 29 spur_bin 23 sfdr_db 60.0 sndr_db 60.0}

test spectrum-1.7 {signal bin given on the smaller tone} -body {
    meas::spectrum [record 64 0.0 {29 1.0} {87 1e-3}] 23
} -match near -result {signal_bin 23 spur_bin 29 sfdr_db -60.0 sndr_db -60.0}

test spectrum-1.8 {spur in the lowest bin} -body {
    meas::spectrum [record 64 0.0 {29 1.0} {1 1e-2}]
} -match near -result {signal_bin 29 spur_bin 1 sfdr_db 40.0 sndr_db 40.0}

test spectrum-1.9 {Nyquist bin counted once} -body {
    meas::spectrum [record 32 0.0 {8 1.0} [list 16 0.01 [expr {acos(0.0)}]]]
} -match near -result {signal_bin 8 spur_bin 16 sfdr_db 36.98970004336019 sndr_db 36.98970004336019}

test spectrum-1.10 {1024-point record} -body {
    meas::spectrum [record 1024 0.1 {101 0.8} {303 0.8e-4 1.0}]
} -match near -result {signal_bin 101 spur_bin 303 sfdr_db 80.0 sndr_db 80.0}

test spectrum-1.11 {ideal tone at Nyquist reports 400 dB} -body {
    meas::spectrum {1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1}
} -result {signal_bin 8 spur_bin 1 sfdr_db 400.0 sndr_db 400.0}

test spectrum-1.12 {dc alone is no signal} -body {
    meas::spectrum [lrepeat 16 0.5]
} -returnCodes error -match glob -result {*no signal*}

test spectrum-1.13 {length not a power of two} -body {
    meas::spectrum [record 48 0.0 {5 1.0}]
} -returnCodes error -match glob -result {*not a power of two*}

test spectrum-1.14 {fewer than 16 samples} -body {
    meas::spectrum [record 8 0.0 {1 1.0}]
} -returnCodes error -match glob -result {*at least 16*}

test spectrum-1.15 {signal bin 0} -body {
    meas::spectrum [record 64 0.0 {29 1.0}] 0
} -returnCodes error -match glob -result {*outside 1 to 32}

test spectrum-1.16 {signal bin past Nyquist} -body {
    meas::spectrum [record 64 0.0 {29 1.0}] 33
} -returnCodes error -match glob -result {*outside 1 to 32}

test spectrum-1.17 {garbled sample} -body {
    meas::spectrum [lreplace [record 16 0.0 {3 1.0}] 5 5 abc]
} -returnCodes error -match glob -result {*"abc" is not a finite number}

test spectrum-1.18 {nan sample} -body {
    meas::spectrum [lreplace [record 16 0.0 {3 1.0}] 5 5 nan]
} -returnCodes error -match glob -result {*"nan" is not a finite number}

test spectrum-1.19 {empty record} -body {
    meas::spectrum {}
} -returnCodes error -match glob -result {*not a power of two*}

# Tests of bins_dbfs

test bins_dbfs-1.1 {dc, full-scale tone and a spur 40 dB down} -body {
    set bins [meas::bins_dbfs [record 64 0.1 {29 0.4} {6 0.004 0.7}] 0.4]
    list [llength $bins] [lindex $bins 0] [lindex $bins 6] [lindex $bins 29]
} -match near -result {33 -12.041199826559248 -40.0 0.0}

test bins_dbfs-1.2 {negative dc reads as positive dc} -body {
    lindex [meas::bins_dbfs [record 64 -0.1 {29 0.4}] 0.4] 0
} -match near -result -12.041199826559248

test bins_dbfs-1.3 {tone at half full scale in a cosine phase} -body {
    lindex [meas::bins_dbfs [record 64 0.0 [list 5 0.2 [expr {acos(0.0)}]]] 0.4] 5
} -match near -result -6.020599913279624

test bins_dbfs-1.4 {Nyquist bin has no mirror} -body {
    lindex [meas::bins_dbfs {0.2 -0.2 0.2 -0.2 0.2 -0.2 0.2 -0.2 0.2 -0.2 0.2 -0.2 0.2 -0.2 0.2 -0.2} 0.4] 8
} -match near -result -6.020599913279624

test bins_dbfs-1.5 {empty bins read -400 dB} -body {
    lrange [meas::bins_dbfs [lrepeat 16 0.0] 1.0] 0 2
} -match near -result {-400.0 -400.0 -400.0}

test bins_dbfs-1.6 {length not a power of two} -body {
    meas::bins_dbfs [record 48 0.0 {5 1.0}] 1.0
} -returnCodes error -match glob -result {*not a power of two*}

test bins_dbfs-1.7 {empty record} -body {
    meas::bins_dbfs {} 1.0
} -returnCodes error -match glob -result {*not a power of two*}

test bins_dbfs-1.8 {garbled sample} -body {
    meas::bins_dbfs [lreplace [record 16 0.0 {3 1.0}] 5 5 abc] 1.0
} -returnCodes error -match glob -result {*"abc" is not a finite number}

test bins_dbfs-1.9 {nan sample} -body {
    meas::bins_dbfs [lreplace [record 16 0.0 {3 1.0}] 5 5 nan] 1.0
} -returnCodes error -match glob -result {*"nan" is not a finite number}

test bins_dbfs-1.10 {zero full scale} -body {
    meas::bins_dbfs [record 16 0.0 {3 1.0}] 0
} -returnCodes error -match glob -result {*full scale must be positive}

test bins_dbfs-1.11 {negative full scale} -body {
    meas::bins_dbfs [record 16 0.0 {3 1.0}] -0.4
} -returnCodes error -match glob -result {*full scale must be positive}

test bins_dbfs-1.12 {garbled full scale} -body {
    meas::bins_dbfs [record 16 0.0 {3 1.0}] 0.4V
} -returnCodes error -match glob -result {*"0.4V" is not a finite number}


# Tests of harmonics

test harmonics-1.1 {second and third harmonics 80 and 60 dB down, bin 29 of 64, with dc} -body {
    meas::harmonics [record 64 0.45 {29 0.4} {58 4e-5 0.2} {87 4e-4 1.1}] 29 3
} -match near -result {2 6 -80.0 3 23 -60.0}

test harmonics-1.2 {fourth and fifth harmonics fold to bins 12 and 17} -body {
    set levels [meas::harmonics [record 64 0.0 {29 1.0} {116 1e-2} {145 1e-3 0.5}] 29 5]
    lrange $levels 6 11
} -match near -result {4 12 -40.0 5 17 -60.0}

test harmonics-1.3 {second harmonic on Nyquist counted once} -body {
    meas::harmonics [record 16 0.0 {4 1.0} [list 8 0.01 [expr {acos(0.0)}]]] 4 2
} -match near -result {2 8 -40.0}

test harmonics-1.4 {a spur that is no harmonic is not reported} -body {
    lassign [meas::harmonics [record 64 0.0 {29 1.0} {3 1e-2}] 29 3] - - second - - third
    expr {$second < -200 && $third < -200}
} -result 1

test harmonics-1.5 {order folding onto the signal} -body {
    meas::harmonics [record 16 0.0 {4 1.0}] 4 3
} -returnCodes error -match glob -result {*order 3 folds onto bin 4}

test harmonics-1.6 {no signal in the bin} -body {
    meas::harmonics [lrepeat 64 0.5] 29 3
} -returnCodes error -match glob -result {*no signal in bin 29}

test harmonics-1.7 {signal bin on Nyquist} -body {
    meas::harmonics [record 64 0.0 {29 1.0}] 32 3
} -returnCodes error -match glob -result {*outside 1 to 31}

test harmonics-1.8 {signal bin 0} -body {
    meas::harmonics [record 64 0.0 {29 1.0}] 0 3
} -returnCodes error -match glob -result {*outside 1 to 31}

test harmonics-1.9 {highest order below 2} -body {
    meas::harmonics [record 64 0.0 {29 1.0}] 29 1
} -returnCodes error -match glob -result {*highest order "1"*}

test harmonics-1.10 {garbled highest order} -body {
    meas::harmonics [record 64 0.0 {29 1.0}] 29 three
} -returnCodes error -match glob -result {*highest order "three"*}

test harmonics-1.11 {highest order left out} -body {
    meas::harmonics [record 64 0.0 {29 1.0}] 29
} -returnCodes error -match glob -result {wrong # args*}

test harmonics-1.12 {garbled sample} -body {
    meas::harmonics [lreplace [record 64 0.0 {29 1.0}] 5 5 abc] 29 3
} -returnCodes error -match glob -result {*"abc" is not a finite number}

test harmonics-1.13 {nan sample} -body {
    meas::harmonics [lreplace [record 64 0.0 {29 1.0}] 5 5 nan] 29 3
} -returnCodes error -match glob -result {*"nan" is not a finite number}

test harmonics-1.14 {empty record} -body {
    meas::harmonics {} 29 3
} -returnCodes error -match glob -result {*not a power of two*}

test harmonics-1.15 {length not a power of two} -body {
    meas::harmonics [record 48 0.0 {5 1.0}] 5 3
} -returnCodes error -match glob -result {*not a power of two*}

# Tests of hold_ends

test hold_ends-1.1 {10 ns before the end of the holds of periods 3 and 4 at 1 MS/s} -body {
    meas::hold_ends 1e-6 3 2
} -match near -result {3.49e-6 4.49e-6}

test hold_ends-1.2 {a low-power period of 8 us} -body {
    meas::hold_ends 8e-6 9 1
} -match near -result 75.99e-6

test hold_ends-1.3 {no holds} -body {
    meas::hold_ends 1e-6 3 0
} -result {}

test hold_ends-1.4 {a garbled period} -body {
    meas::hold_ends 1us 3 2
} -returnCodes error -result {hold_ends: period: "1us" is not a finite number}

test hold_ends-1.5 {a period that is not positive} -body {
    meas::hold_ends -1e-6 3 2
} -returnCodes error -result {hold_ends: period must be positive}

test hold_ends-1.6 {a count that is not a whole number} -body {
    meas::hold_ends 1e-6 3 2.5
} -returnCodes error -result {hold_ends: count "2.5" is not a whole number}

test hold_ends-1.7 {a negative first period} -body {
    meas::hold_ends 1e-6 -1 2
} -returnCodes error -result {hold_ends: first period "-1" is not a whole number}

# Tests of settling_error

test settling_error-1.1 {largest of three} -body {
    meas::settling_error {1.0 2.0 3.0} {1.001 1.995 3.002}
} -match near -result 0.005

test settling_error-1.2 {positive small, negative large} -body {
    meas::settling_error {0.502 0.295} {0.5 0.3}
} -match near -result 0.005

test settling_error-1.3 {negative large, positive small} -body {
    meas::settling_error {0.295 0.502} {0.3 0.5}
} -match near -result 0.005

test settling_error-1.4 {negative small, positive large} -body {
    meas::settling_error {0.498 0.305} {0.5 0.3}
} -match near -result 0.005

test settling_error-1.5 {positive large, negative small} -body {
    meas::settling_error {0.305 0.498} {0.3 0.5}
} -match near -result 0.005

test settling_error-1.6 {empty lists} -body {
    meas::settling_error {} {}
} -returnCodes error -match glob -result {*no samples*}

test settling_error-1.7 {unequal lengths} -body {
    meas::settling_error {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {*differ in length*}

test settling_error-1.8 {garbled held sample} -body {
    meas::settling_error {0.1 inf} {0.1 0.2}
} -returnCodes error -match glob -result {*"inf" is not a finite number}

# Tests of fit_sine_line

test fit_sine_line-1.1 {recovers a, b, c and d around 1 us} -body {
    set times [span 1e-6 1e-7 64]
    pick [meas::fit_sine_line $times [sine_line $times 0.3 -0.2 0.9 -5e3] 200e3] \
        amplitude phase offset slope residual_rms
} -match near -result {amplitude 0.3605551275463989 phase -0.5880026035475676 offset 0.9 slope -5000.0 residual_rms 0.0}

test fit_sine_line-1.2 {signs reversed} -body {
    set times [span 1e-6 1e-7 64]
    pick [meas::fit_sine_line $times [sine_line $times -0.3 0.2 -0.9 5e3] 200e3] \
        amplitude phase offset slope
} -match near -result {amplitude 0.3605551275463989 phase 2.5535900500422257 offset -0.9 slope 5000.0}

test fit_sine_line-1.3 {sine and cosine parts swapped} -body {
    set times [span 1e-6 1e-7 64]
    pick [meas::fit_sine_line $times [sine_line $times 0.2 0.3 0.0 0.0] 200e3] \
        amplitude phase offset slope
} -match near -result {amplitude 0.3605551275463989 phase 0.982793723247329 offset 0.0 slope 0.0}

# Sampled at quarter periods, the pattern + - + - - + - + is orthogonal to
# the sine, cosine, constant and ramp, so it is left whole as the residual.
test fit_sine_line-1.4 {known residual} -body {
    set times [span 0.0 1.25e-6 8]
    set values {}
    foreach value [sine_line $times 0.3 -0.2 0.9 -5e3] sign {1 -1 1 -1 -1 1 -1 1} {
        lappend values [expr {$value + 0.01 * $sign}]
    }
    pick [meas::fit_sine_line $times $values 200e3] amplitude offset slope residual_rms
} -match near -result {amplitude 0.3605551275463989 offset 0.9 slope -5000.0 residual_rms 0.01}

test fit_sine_line-1.5 {four points} -body {
    meas::fit_sine_line {1e-6 2e-6 3e-6 4e-6} {0 1 0 -1} 200e3
} -returnCodes error -match glob -result {*at least 5 points*}

test fit_sine_line-1.6 {unequal lengths} -body {
    meas::fit_sine_line [span 1e-6 1e-7 6] {0 1 0 -1 0} 200e3
} -returnCodes error -match glob -result {*differ in length*}

test fit_sine_line-1.7 {every time equal} -body {
    meas::fit_sine_line [lrepeat 6 1e-6] {0 1 0 -1 0 1} 200e3
} -returnCodes error -match glob -result {*singular*}

test fit_sine_line-1.8 {sampled only at zero crossings} -body {
    meas::fit_sine_line [span 0.0 2.5e-6 8] {0 1 2 3 4 5 6 8} 200e3
} -returnCodes error -match glob -result {*singular*}

test fit_sine_line-1.9 {zero frequency} -body {
    meas::fit_sine_line [span 1e-6 1e-7 6] {0 1 0 -1 0 1} 0
} -returnCodes error -match glob -result {*frequency must be positive*}

test fit_sine_line-1.10 {garbled value} -body {
    meas::fit_sine_line [span 1e-6 1e-7 6] {0 1 0 nan 0 1} 200e3
} -returnCodes error -match glob -result {*"nan" is not a finite number}

# Tests of fit_line

test fit_line-1.1 {kink upward at x = 2} -body {
    meas::fit_line {0 1 2 3 4} {0 0 0 1 2}
} -match near -result {slope 0.5 intercept -0.4 max_residual 0.6 max_index 2}

test fit_line-1.2 {kink downward at x = 2} -body {
    meas::fit_line {0 1 2 3 4} {0 0 0 -1 -2}
} -match near -result {slope -0.5 intercept 0.4 max_residual 0.6 max_index 2}

# The bumps 1 -2 1 leave the fitted line alone, so the residuals are the bumps.
test fit_line-1.3 {larger bump late, negative} -body {
    meas::fit_line {0 1 2 3 4 5 6} {1.1 2.8 5.1 7 9.2 10.6 13.2}
} -match near -result {slope 2.0 intercept 1.0 max_residual 0.4 max_index 5}

test fit_line-1.4 {larger bump early, positive} -body {
    meas::fit_line {0 1 2 3 4 5 6} {0.8 3.4 4.8 7 8.9 11.2 12.9}
} -match near -result {slope 2.0 intercept 1.0 max_residual 0.4 max_index 1}

test fit_line-1.5 {exact line off the origin} -body {
    meas::fit_line {1 2 3 4} {1 -1 -3 -5}
} -match near -result {slope -2.0 intercept 3.0 max_residual 0.0 max_index 0}

test fit_line-1.6 {two points} -body {
    meas::fit_line {0 1} {0 1}
} -returnCodes error -match glob -result {*at least 3 points*}

test fit_line-1.7 {unequal lengths} -body {
    meas::fit_line {0 1 2} {0 1}
} -returnCodes error -match glob -result {*differ in length*}

test fit_line-1.8 {every x equal} -body {
    meas::fit_line {0.1 0.1 0.1} {0 1 2}
} -returnCodes error -match glob -result {*every x is equal*}

test fit_line-1.9 {garbled y} -body {
    meas::fit_line {0 1 2} {0 one 2}
} -returnCodes error -match glob -result {*"one" is not a finite number}

# Tests of report

test report-1.1 {six significant digits} -body {
    meas::report tracking_error_pct 0.123456789
} -output "tracking_error_pct = 0.123457\n"

test report-1.2 {large, small negative and whole values} -body {
    meas::report settle_v 1234567
    meas::report droop_v -2.5e-7
    meas::report sfdr_db 60
} -output "settle_v = 1.23457e+06\ndroop_v = -2.5e-07\nsfdr_db = 60\n"

test report-1.3 {bad names} -body {
    set failures 0
    foreach name {Sfdr 1x a-b a.b {} {sfdr db}} {
        incr failures [catch {meas::report $name 1.0}]
    }
    set failures
} -output {} -result 6

test report-1.4 {values that are not finite numbers} -body {
    set failures 0
    foreach value {nan inf -Inf abc {} 1e400} {
        incr failures [catch {meas::report sfdr_db $value}]
    }
    set failures
} -output {} -result 6

test report-1.5 {error text names the figure} -body {
    meas::report sfdr_db NaN
} -returnCodes error -result {report: sfdr_db: "NaN" is not a finite number}

cleanupTests
