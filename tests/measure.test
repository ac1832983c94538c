package require tcltest 2.5
namespace import -force ::tcltest::*

# helpers live in their own namespace, because every test file shares one interpreter
namespace eval measure_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $measure_test::root scripts lib]
package require shelq::measure

# lists of numbers equal to a part in 1e9
proc measure_test::close_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a]
                || abs($a - $e) > 1e-9 * max(abs($e), abs($a)) + 1e-24} {
            return 0
        }
    }
    return 1
}
customMatch close measure_test::close_match

# within 1 % for the resampled dft
proc measure_test::percent_match {expected actual} {
    return [expr {[string is double -strict $actual]
            && abs($actual - $expected) <= 0.01 * abs($expected)}]
}
customMatch percent measure_test::percent_match

# edge times within 0.1 ps, for data printed to eight digits
proc measure_test::picosecond_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 0.1e-12} {
            return 0
        }
    }
    return 1
}
customMatch picosecond measure_test::picosecond_match

proc measure_test::wrdata {name} {
    variable cases
    return [measure::read_wrdata [file join $cases $name.wrdata]]
}

proc measure_test::sine_samples {stop steps components} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set time 0.0
    for {set k 0} {$time <= $stop} {incr k} {
        set value 0.0
        foreach {dc amplitude freq} $components {
            set value [expr {$value + $dc + $amplitude * sin(2.0 * $pi * $freq * $time)}]
        }
        lappend times $time
        lappend values $value
        # uneven steps, as a variable-step transient gives
        set time [expr {$time + $stop / $steps * (0.5 + 0.5 * ($k % 3))}]
    }
    return [list $times $values]
}

# rising edges of four outputs at 2.4 GHz, each moved late by its offset in degrees
proc measure_test::quadrature_edges {cycles offsets {first {0 0 0 0}}} {
    set period [expr {1.0 / 2.4e9}]
    set result {}
    foreach slot {0 1 2 3} offset $offsets start $first {
        set edges {}
        for {set k $start} {$k < $cycles} {incr k} {
            lappend edges [expr {($k + $slot / 4.0 + $offset / 360.0) * $period}]
        }
        lappend result $edges
    }
    return $result
}

# read_wrdata

test read_wrdata-1.1 {names come from the header line} -body {
    dict keys [measure_test::wrdata ramp]
} -result {time v(a) v(b)}

test read_wrdata-1.2 {columns keep their own values} -body {
    set data [measure_test::wrdata ramp]
    concat [dict get $data time] [dict get $data v(a)] [dict get $data v(b)]
} -match close -result {0 1e-10 2e-10 3e-10 0 0.6 1.2 1.8 1.8 1.2 0.6 0}

test read_wrdata-1.3 {a file written by ngspice from cases/sine.sp} -body {
    set data [measure_test::wrdata sine]
    list [dict keys $data] [llength [dict get $data time]] [llength [dict get $data v(b)]] \
        [expr {[lindex [dict get $data time] end] == 3e-9}] [lindex [dict get $data v(b)] 0]
} -result {{time v(a) v(b)} 128 128 1 1.2}

test read_wrdata-2.1 {a missing file fails} -body {
    measure_test::wrdata nothing_here
} -returnCodes error -match glob -result {*no wrdata file*}

test read_wrdata-2.2 {an empty file fails} -body {
    measure_test::wrdata empty
} -returnCodes error -match glob -result {*is empty*}

test read_wrdata-2.3 {a file without a header fails} -body {
    measure_test::wrdata no_header
} -returnCodes error -match glob -result {*no header*}

test read_wrdata-2.4 {a non-numeric cell fails} -body {
    measure_test::wrdata garbled
} -returnCodes error -match glob -result {*line 3 cell 2 is not a finite number*}

test read_wrdata-2.5 {a ragged row fails} -body {
    measure_test::wrdata ragged
} -returnCodes error -match glob -result {*line 3 has 2 cells*}

test read_wrdata-2.6 {a row that is not a list fails} -body {
    measure_test::wrdata unbalanced
} -returnCodes error -match glob -result {*line 3 is not a row of numbers*}

test read_wrdata-2.7 {a single row fails} -body {
    measure_test::wrdata one_row
} -returnCodes error -match glob -result {*fewer than two rows*}

test read_wrdata-2.8 {a header alone fails} -body {
    measure_test::wrdata header_only
} -returnCodes error -match glob -result {*fewer than two rows*}

# crossings

test crossings-1.1 {rising crossing of a ramp} -body {
    measure::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 rise
} -match close -result {1.5}

test crossings-1.2 {falling crossing of the same ramp} -body {
    measure::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 fall
} -match close -result {2.5}

test crossings-1.3 {interpolation within a step} -body {
    measure::crossings {0 1e-9 2e-9} {0 2 0} 0.5 rise
} -match close -result {0.25e-9}

test crossings-1.4 {a sample on the level counts once} -body {
    measure::crossings {0 1 2 3} {0 1 1 2} 1 rise
} -match close -result {1}

test crossings-1.5 {rising edges of the ngspice sine} -body {
    set data [measure_test::wrdata sine]
    measure::crossings [dict get $data time] [dict get $data v(a)] 0 rise
} -match picosecond -result {1e-9 2e-9 3e-9}

test crossings-1.6 {falling edges of the ngspice cosine} -body {
    set data [measure_test::wrdata sine]
    measure::crossings [dict get $data time] [dict get $data v(b)] 0.9 fall
} -match picosecond -result {0.25e-9 1.25e-9 2.25e-9}

test crossings-1.7 {rising edges of the ngspice cosine} -body {
    set data [measure_test::wrdata sine]
    measure::crossings [dict get $data time] [dict get $data v(b)] 0.9 rise
} -match picosecond -result {0.75e-9 1.75e-9 2.75e-9}

test crossings-2.1 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times against 2 values*}

test crossings-2.2 {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 rising
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-2.3 {a non-numeric value fails} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-2.4 {a non-numeric level fails} -body {
    measure::crossings {0 1} {0 1} half rise
} -returnCodes error -match glob -result {*level is not a finite number*}

test crossings-2.5 {times that go backwards fail} -body {
    measure::crossings {0 2 1} {0 1 2} 0.5 rise
} -returnCodes error -match glob -result {*backwards*}

# refined edges

# shift of the edges of v(fb) against v(ref) in steps of the 20 ps grid, for each edge
proc measure_test::edge_shift {name edge} {
    set data [measure_test::wrdata $name]
    set ref [measure::edges [dict get $data time] [dict get $data v(ref)] 0.9 $edge]
    set fb [measure::edges [dict get $data time] [dict get $data v(fb)] 0.9 $edge]
    return [lmap a $ref b $fb {expr {($b - $a) / 20e-12}}]
}

# within 1.5 % of a step; on these records the cubic is 1.1 % of a step short and the linear
# crossings 2.0 %
proc measure_test::step_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 0.015} {
            return 0
        }
    }
    return 1
}
customMatch step measure_test::step_match

test edges-1.1 {a cubic sampled on a unit grid gives its own root} -body {
    set times {0 1 2 3 4 5}
    set values [lmap t $times {expr {($t - 2.3) ** 3 + ($t - 2.3)}}]
    measure::edges $times $values 0 rise
} -match close -result {2.3}

test edges-1.2 {edges of 73 ps sampled every 20 ps and shifted by 0.3 step, rising} -body {
    measure_test::edge_shift edge_shift rise
} -match step -result {0.3 0.3 0.3}

test edges-1.3 {the same records, falling} -body {
    measure_test::edge_shift edge_shift fall
} -match step -result {0.3 0.3 0.3}

test edges-1.4 {the records swapped give the shift with its sign} -body {
    set data [measure_test::wrdata edge_shift]
    set ref [measure::edges [dict get $data time] [dict get $data v(fb)] 0.9 rise]
    set fb [measure::edges [dict get $data time] [dict get $data v(ref)] 0.9 rise]
    lmap a $ref b $fb {expr {($b - $a) / 20e-12}}
} -match step -result {-0.3 -0.3 -0.3}

test edges-1.5 {a ramp crossing keeps its linear time} -body {
    measure::edges {0 1 2 3 4 5} {0 0 0.5 1.5 2 2} 1 rise
} -match close -result {2.5}

test edges-2.1 {a rising edge asked of a falling record fails} -body {
    set times {0 1 2 3 4 5}
    measure::edges $times [lmap t $times {expr {0.9 * (1 - tanh($t - 2.5))}}] 0.9 rise
} -returnCodes error -match glob -result {*no rising crossing*}

test edges-2.2 {a falling edge asked of a rising record fails} -body {
    set times {0 1 2 3 4 5}
    measure::edges $times [lmap t $times {expr {0.9 * (1 + tanh($t - 2.5))}}] 0.9 fall
} -returnCodes error -match glob -result {*no falling crossing*}

test edges-2.3 {a garbled record fails} -body {
    measure_test::edge_shift edge_garbled rise
} -returnCodes error -match glob -result {*not a finite number*}

test edges-2.4 {a missing record fails} -body {
    measure_test::edge_shift no_such_record rise
} -returnCodes error -match glob -result {*no wrdata file*}

test edges-2.5 {a garbled sample in a list fails} -body {
    measure::edges {0 1 2 3} {0 1 x 2} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test edges-2.6 {unequal lengths fail} -body {
    measure::edges {0 1 2 3} {0 1 2} 0.5 rise
} -returnCodes error -match glob -result {*4 times against 3 values*}

# periods and frequency

test periods-1.1 {uneven periods in order} -body {
    measure::periods {1e-9 3e-9 6e-9}
} -match close -result {2e-9 3e-9}

test periods-2.1 {one edge fails} -body {
    measure::periods {1e-9}
} -returnCodes error -match glob -result {*at least 2*}

test periods-2.2 {repeated time fails} -body {
    measure::periods {1e-9 2e-9 2e-9}
} -returnCodes error -match glob -result {*not increasing*}

test periods-2.3 {a garbled edge fails} -body {
    measure::periods {1e-9 2e-9x}
} -returnCodes error -match glob -result {*not a finite number*}

test frequency-1.1 {three edges a nanosecond apart} -body {
    measure::frequency {1e-9 2e-9 3e-9}
} -match close -result {1e9}

test frequency-1.2 {edges of the ngspice sine} -body {
    set data [measure_test::wrdata sine]
    measure::frequency [measure::crossings [dict get $data time] [dict get $data v(b)] 0.9 fall]
} -match percent -result {1e9}

test frequency-2.1 {one edge fails} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*at least 2*}

test frequency-2.2 {decreasing times fail} -body {
    measure::frequency {3e-9 2e-9 1e-9}
} -returnCodes error -match glob -result {*not increasing*}

test frequency-2.3 {a garbled edge fails} -body {
    measure::frequency {1e-9 {}}
} -returnCodes error -match glob -result {*not a finite number*}

# phase_errors

test phase_errors-1.1 {lagging feedback is positive} -body {
    measure::phase_errors {0 10e-9 20e-9 30e-9} {2e-9 12e-9 22e-9 32e-9}
} -match close -result {2e-9 2e-9 2e-9 2e-9}

test phase_errors-1.2 {leading feedback is negative} -body {
    measure::phase_errors {0 10e-9 20e-9 30e-9} {-3e-9 7e-9 17e-9 27e-9}
} -match close -result {-3e-9 -3e-9 -3e-9 -3e-9}

test phase_errors-1.3 {only edges within half a period pair} -body {
    measure::phase_errors {0 10e-9 20e-9} {4e-9 26e-9}
} -match close -result {4e-9}

test phase_errors-1.4 {the nearer feedback edge is taken} -body {
    measure::phase_errors {0 10e-9 20e-9} {-1e-9 8e-9 21.5e-9}
} -match close -result {-1e-9 -2e-9 1.5e-9}

test phase_errors-2.1 {nothing pairs fails} -body {
    measure::phase_errors {0 10e-9 20e-9} {100e-9 200e-9}
} -returnCodes error -match glob -result {*no feedback edge*}

test phase_errors-2.2 {a single reference edge fails} -body {
    measure::phase_errors {0} {1e-9}
} -returnCodes error -match glob -result {*at least 2*}

test phase_errors-2.3 {a garbled feedback edge fails} -body {
    measure::phase_errors {0 10e-9} {1e-9 late}
} -returnCodes error -match glob -result {*not a finite number*}

# peak_to_peak

test peak_to_peak-1.1 {span of mixed signs} -body {
    measure::peak_to_peak {1 -2 5 3}
} -match close -result {7}

test peak_to_peak-1.2 {a single value has no span} -body {
    measure::peak_to_peak {0.5}
} -match close -result {0}

test peak_to_peak-2.1 {no values fail} -body {
    measure::peak_to_peak {}
} -returnCodes error -match glob -result {*no values*}

test peak_to_peak-2.2 {a garbled value fails} -body {
    measure::peak_to_peak {1 2 NaN}
} -returnCodes error -match glob -result {*not a finite number*}

# worst

test worst-1.1 {largest, later in the list} -body {
    measure::worst {1 9} max
} -result {9.0 1}

test worst-1.2 {largest, earlier in the list} -body {
    measure::worst {9 1} max
} -result {9.0 0}

test worst-1.3 {smallest, later in the list} -body {
    measure::worst {9 -1} min
} -result {-1.0 1}

test worst-1.4 {smallest, earlier in the list} -body {
    measure::worst {-1 9} min
} -result {-1.0 0}

test worst-1.5 {a tie goes to the first} -body {
    measure::worst {3 7 1 7} max
} -result {7.0 1}

test worst-2.1 {an unknown sense fails} -body {
    measure::worst {1 2} maximum
} -returnCodes error -match glob -result {*max or min*}

test worst-2.2 {no values fail} -body {
    measure::worst {} min
} -returnCodes error -match glob -result {*no values*}

test worst-2.3 {a garbled value fails} -body {
    measure::worst {1 two 3} max
} -returnCodes error -match glob -result {*not a finite number*}

# overlap_pct

test overlap_pct-1.1 {overlap against the narrower band} -body {
    measure::overlap_pct {{4.70e9 4.80e9} {4.77e9 4.82e9}}
} -match close -result {60 0}

test overlap_pct-1.2 {a gap is negative} -body {
    measure::overlap_pct {{4.70e9 4.80e9} {4.85e9 4.95e9}}
} -match close -result {-50 0}

test overlap_pct-1.3 {either order inside a pair} -body {
    measure::overlap_pct {{4.80e9 4.70e9} {4.86e9 4.76e9}}
} -match close -result {40 0}

test overlap_pct-1.4 {least pair last} -body {
    measure::overlap_pct {{0 10} {6 16} {14 24}}
} -match close -result {20 1}

test overlap_pct-1.5 {least pair first} -body {
    measure::overlap_pct {{14 24} {6 16} {0 10}}
} -match close -result {20 0}

test overlap_pct-2.1 {one band fails} -body {
    measure::overlap_pct {{4.70e9 4.80e9}}
} -returnCodes error -match glob -result {*at least two bands*}

test overlap_pct-2.2 {a band of three numbers fails} -body {
    measure::overlap_pct {{4.70e9 4.80e9 4.9e9} {4.77e9 4.82e9}}
} -returnCodes error -match glob -result {*band 0 is not a pair*}

test overlap_pct-2.3 {a garbled edge fails} -body {
    measure::overlap_pct {{4.70e9 4.80e9} {4.77e9 high}}
} -returnCodes error -match glob -result {*not a finite number*}

test overlap_pct-2.4 {a band without width fails} -body {
    measure::overlap_pct {{4.70e9 4.80e9} {4.77e9 4.77e9}}
} -returnCodes error -match glob -result {*band 1 has no width*}

# tone_amplitude

test tone_amplitude-1.1 {tone on an offset with a harmonic} -body {
    lassign [measure_test::sine_samples 21e-9 630 {0.9 0.3 150e6 0 0.1 300e6}] times values
    measure::tone_amplitude $times $values 150e6
} -match percent -result {0.3}

test tone_amplitude-1.2 {the harmonic of the same record} -body {
    lassign [measure_test::sine_samples 21e-9 630 {0.9 0.3 150e6 0 0.1 300e6}] times values
    measure::tone_amplitude $times $values 300e6
} -match percent -result {0.1}

test tone_amplitude-1.3 {a frequency with no tone} -body {
    lassign [measure_test::sine_samples 21e-9 630 {0.9 0.3 150e6 0 0.1 300e6}] times values
    expr {[measure::tone_amplitude $times $values 450e6] < 1e-3}
} -result 1

test tone_amplitude-1.4 {the ngspice cosine} -body {
    set data [measure_test::wrdata sine]
    measure::tone_amplitude [dict get $data time] [dict get $data v(b)] 1e9
} -match percent -result {0.3}

test tone_amplitude-2.1 {less than one period fails} -body {
    lassign [measure_test::sine_samples 5e-9 100 {0 1 150e6}] times values
    measure::tone_amplitude $times $values 150e6
} -returnCodes error -match glob -result {*less than one period*}

test tone_amplitude-2.2 {unequal lengths fail} -body {
    measure::tone_amplitude {0 1e-9 2e-9} {0 1} 1e9
} -returnCodes error -match glob -result {*3 times against 2 values*}

test tone_amplitude-2.3 {a garbled value fails} -body {
    measure::tone_amplitude {0 1e-9 2e-9} {0 1 -} 1e9
} -returnCodes error -match glob -result {*not a finite number*}

test tone_amplitude-2.4 {a zero frequency fails} -body {
    measure::tone_amplitude {0 1e-9 2e-9} {0 1 0} 0
} -returnCodes error -match glob -result {*must be positive*}

# spur_dbc

test spur_dbc-1.1 {1 mV of ripple at 87 MHz/V and 150 MHz} -body {
    measure::spur_dbc 87e6 1e-3 150e6
} -match close -result {-70.75204004202087}

test spur_dbc-1.2 {the sign of kvco does not matter} -body {
    measure::spur_dbc -87e6 1e-3 150e6
} -match close -result {-70.75204004202087}

test spur_dbc-2.1 {a zero reference fails} -body {
    measure::spur_dbc 87e6 1e-3 0
} -returnCodes error -match glob -result {*must be positive*}

test spur_dbc-2.2 {no ripple fails} -body {
    measure::spur_dbc 87e6 0 150e6
} -returnCodes error -match glob -result {*no sideband*}

test spur_dbc-2.3 {a garbled kvco fails} -body {
    measure::spur_dbc 87MHz 1e-3 150e6
} -returnCodes error -match glob -result {*kvco is not a finite number*}

# quadrature_error

test quadrature_error-1.1 {ideal phases} -body {
    expr {[measure::quadrature_error {*}[measure_test::quadrature_edges 6 {0 0 0 0}]] < 1e-6}
} -result 1

test quadrature_error-1.2 {qp late by 2 degrees} -body {
    measure::quadrature_error {*}[measure_test::quadrature_edges 6 {0 2 0 0}]
} -match percent -result {2}

test quadrature_error-1.3 {qp early by 2 degrees} -body {
    measure::quadrature_error {*}[measure_test::quadrature_edges 6 {0 -2 0 0}]
} -match percent -result {2}

test quadrature_error-1.4 {the larger error on qn} -body {
    measure::quadrature_error {*}[measure_test::quadrature_edges 6 {0 2 0 3}]
} -match percent -result {3}

test quadrature_error-1.5 {the larger error on qp} -body {
    measure::quadrature_error {*}[measure_test::quadrature_edges 6 {0 3 0 2}]
} -match percent -result {3}

test quadrature_error-1.6 {qp and qn swapped} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 0}] ip qp in qn
    measure::quadrature_error $ip $qn $in $qp
} -match percent -result {180}

test quadrature_error-1.7 {outputs that start a cycle late} -body {
    measure::quadrature_error {*}[measure_test::quadrature_edges 6 {0 0 1 0} {0 1 2 0}]
} -match percent -result {1}

test quadrature_error-1.8 {an output that stops a cycle early} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 -1.5}] ip qp in qn
    measure::quadrature_error $ip $qp $in [lrange $qn 0 end-1]
} -match percent -result {1.5}

test quadrature_error-2.1 {fewer than two cycles fails} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 0}] ip qp in qn
    measure::quadrature_error $ip $qp $in [lrange $qn 0 1]
} -returnCodes error -match glob -result {*qn has fewer than two cycles*}

test quadrature_error-2.2 {a divider at twice the rate fails} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 0}] ip qp in qn
    set period [expr {1.0 / 2.4e9}]
    set doubled [lsort -real [concat $qp [lmap edge $qp {expr {$edge + $period / 2}}]]]
    measure::quadrature_error $ip $doubled $in $qn
} -returnCodes error -match glob -result {*qp has 2 edges*}

test quadrature_error-2.3 {a skipped edge fails} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 0}] ip qp in qn
    measure::quadrature_error $ip $qp [lreplace $in 2 2] $qn
} -returnCodes error -match glob -result {*in has no edge*}

test quadrature_error-2.4 {a garbled edge fails} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 0}] ip qp in qn
    measure::quadrature_error $ip $qp $in [lreplace $qn 1 1 soon]
} -returnCodes error -match glob -result {*not a finite number*}

# quadrature_gaps

# gaps within 1e-6 deg
proc measure_test::degree_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch degree measure_test::degree_match

test quadrature_gaps-1.1 {qp late by 2 degrees widens the first gap and narrows the second} -body {
    measure::quadrature_gaps {*}[measure_test::quadrature_edges 6 {0 2 0 0}]
} -match degree -result {2 -2 0 0}

test quadrature_gaps-1.2 {qn late by 3 degrees, in its own place} -body {
    measure::quadrature_gaps {*}[measure_test::quadrature_edges 6 {0 0 0 3}]
} -match degree -result {0 0 3 -3}

test quadrature_gaps-1.3 {the mean of a cycle at +1 and one at +3} -body {
    lassign [measure_test::quadrature_edges 3 {0 0 0 0}] ip qp in qn
    set period [expr {1.0 / 2.4e9}]
    lset qp 0 [expr {[lindex $qp 0] + $period / 360.0}]
    lset qp 1 [expr {[lindex $qp 1] + 3 * $period / 360.0}]
    measure::quadrature_gaps $ip $qp $in $qn
} -match degree -result {2 -2 0 0}

test quadrature_gaps-2.1 {a garbled edge fails} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 0}] ip qp in qn
    measure::quadrature_gaps $ip [lreplace $qp 2 2 late] $in $qn
} -returnCodes error -match glob -result {*not a finite number*}

test quadrature_gaps-2.2 {a missing phase fails} -body {
    lassign [measure_test::quadrature_edges 6 {0 0 0 0}] ip qp in qn
    measure::quadrature_gaps $ip $qp {} $qn
} -returnCodes error -match glob -result {*in has 0 edges*}

# duty_error

# rising edges each period, falling edges at the given share of it
proc measure_test::duty_edges {cycles share} {
    set period [expr {1.0 / 2.4e9}]
    set rises {}
    set falls {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend rises [expr {$k * $period}]
        lappend falls [expr {($k + $share) * $period}]
    }
    return [list $rises $falls]
}

test duty_error-1.1 {40 % duty is 10 points off} -body {
    lassign [measure_test::duty_edges 5 0.4] rises falls
    measure::duty_error [dict create a $rises] [dict create a $falls]
} -match percent -result {10}

test duty_error-1.2 {the worse phase wins, listed last} -body {
    lassign [measure_test::duty_edges 5 0.45] rises_a falls_a
    lassign [measure_test::duty_edges 5 0.53] rises_b falls_b
    measure::duty_error [dict create a $rises_a b $rises_b] [dict create a $falls_a b $falls_b]
} -match percent -result {5}

test duty_error-1.3 {the worse phase wins, listed first} -body {
    lassign [measure_test::duty_edges 5 0.45] rises_a falls_a
    lassign [measure_test::duty_edges 5 0.53] rises_b falls_b
    measure::duty_error [dict create b $rises_b a $rises_a] [dict create b $falls_b a $falls_a]
} -match percent -result {5}

test duty_error-1.4 {rise and fall swapped read the other side of 50 %} -body {
    lassign [measure_test::duty_edges 5 0.4] rises falls
    set shifted [lmap edge $rises {expr {$edge + 0.4 / 2.4e9}}]
    measure::duty_error [dict create a $shifted] [dict create a [lrange $rises 1 end]]
} -match percent -result {10}

test duty_error-2.1 {a phase without falling edges fails} -body {
    lassign [measure_test::duty_edges 5 0.5] rises falls
    measure::duty_error [dict create a $rises b $rises] [dict create a $falls]
} -returnCodes error -match glob -result {*b has no falling edges*}

test duty_error-2.2 {a garbled edge fails} -body {
    lassign [measure_test::duty_edges 5 0.5] rises falls
    measure::duty_error [dict create a $rises] [dict create a [lreplace $falls 1 1 x]]
} -returnCodes error -match glob -result {*not a finite number*}

test duty_error-2.3 {two falls in one period fail} -body {
    lassign [measure_test::duty_edges 5 0.5] rises falls
    set falls [lsort -real [concat $falls [expr {[lindex $falls 1] + 1e-11}]]]
    measure::duty_error [dict create a $rises] [dict create a $falls]
} -returnCodes error -match glob -result {*falls 2 times*}

test duty_error-2.4 {one complete period is too few} -body {
    lassign [measure_test::duty_edges 2 0.5] rises falls
    measure::duty_error [dict create a $rises] [dict create a $falls]
} -returnCodes error -match glob -result {*fewer than two complete periods*}

# settled

test settled-1.1 {the tail in order} -body {
    measure::settled {1 2 3 4 5} 2
} -result {4.0 5.0}

test settled-1.2 {all values} -body {
    measure::settled {1 2 3} 3
} -result {1.0 2.0 3.0}

test settled-2.1 {too few values fail} -body {
    measure::settled {1 2 3} 4
} -returnCodes error -match glob -result {*fewer than 4*}

test settled-2.2 {a zero count fails} -body {
    measure::settled {1 2 3} 0
} -returnCodes error -match glob -result {*positive integer*}

test settled-2.3 {a garbled count fails} -body {
    measure::settled {1 2 3} two
} -returnCodes error -match glob -result {*positive integer*}

# envelope

# a sine whose swing grows as exp(rate t), 50 to 150 samples a cycle on uneven steps
proc measure_test::envelope {freq rate cycles {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set time 0.0
    set stop [expr {$cycles / $freq}]
    for {set k 0} {$time <= $stop} {incr k} {
        lappend times $time
        lappend values [expr {$offset + 0.2 * exp($rate * $time) * sin(2 * $pi * $freq * $time + 0.4)}]
        set time [expr {$time + (0.5 + 0.5 * ($k % 3)) / (100 * $freq)}]
    }
    return [list $times $values]
}

test half_swings-1.1 {swings of a steady sine, one for each pair of neighbouring extremes} -body {
    lassign [measure_test::envelope 4.8e9 0 4] times values
    set swings [measure::half_swings $times $values 0]
    list [llength $swings] [lmap {time swing} $swings {format %.5f $swing}]
} -result {12 {0.20000 0.20000 0.20000 0.20000 0.20000 0.20000}}

test half_swings-1.2 {an offset about the level leaves the swing alone} -body {
    lassign [measure_test::envelope 4.8e9 0 4 0.05] times values
    lsort -unique [lmap {time swing} [measure::half_swings $times $values 0] {format %.5f $swing}]
} -result 0.20000

test half_swings-1.3 {a growing swing is read at the mid time of its extremes} -body {
    lassign [measure_test::envelope 4.8e9 5e7 4] times values
    set worst 0.0
    foreach {time swing} [measure::half_swings $times $values 0] {
        set worst [expr {max($worst, abs($swing / (0.2 * exp(5e7 * $time)) - 1))}]
    }
    expr {$worst < 1e-4}
} -result 1

test half_swings-2.1 {a flat record fails} -body {
    measure::half_swings {0 1 2 3} {0.1 0.1 0.1 0.1} 0
} -returnCodes error -match glob -result {*0 whole half cycles*}

test half_swings-2.2 {unequal lengths fail} -body {
    measure::half_swings {0 1 2} {1 -1} 0
} -returnCodes error -match glob -result {*3 times against 2 values*}

test half_swings-2.3 {a garbled value fails} -body {
    measure::half_swings {0 1 2} {1 x 1} 0
} -returnCodes error -match glob -result {*not a finite number*}

test half_swings-2.4 {times that go backwards fail} -body {
    measure::half_swings {0 2 1 3} {1 -1 1 -1} 0
} -returnCodes error -match glob -result {*not increasing*}

test growth-1.1 {rate and end swing of an exact exponential} -body {
    set swings {}
    foreach time {0 1e-10 2e-10 3e-10} {
        lappend swings $time [expr {0.3 * exp(4e7 * $time)}]
    }
    measure::growth $swings
} -match close -result [list 4e7 [expr {0.3 * exp(4e7 * 3e-10)}]]

test growth-1.2 {a decaying sine gives its own negative rate} -body {
    lassign [measure_test::envelope 4.3e9 -3e7 5] times values
    format %.4f [expr {[lindex [measure::growth [measure::half_swings $times $values 0]] 0] / 1e7}]
} -result -3.0000

test growth-1.3 {a growing sine gives its own positive rate} -body {
    lassign [measure_test::envelope 4.3e9 6e7 5] times values
    format %.4f [expr {[lindex [measure::growth [measure::half_swings $times $values 0]] 0] / 1e7}]
} -result 6.0000

test growth-1.4 {the rate is the fitted line, not the last pair} -body {
    format %.3e [lindex [measure::growth [list 0 1.0 1e-9 [expr {exp(0.1)}] 2e-9 1.0]] 0]
} -result 0.000e+00

test growth-2.1 {two pairs fail} -body {
    measure::growth {0 0.1 1e-9 0.2}
} -returnCodes error -match glob -result {*at least three*}

test growth-2.2 {a garbled swing fails} -body {
    measure::growth {0 0.1 1e-9 x 2e-9 0.3}
} -returnCodes error -match glob -result {*not a finite number*}

test growth-2.3 {a zero swing fails} -body {
    measure::growth {0 0.1 1e-9 0 2e-9 0.3}
} -returnCodes error -match glob -result {*no logarithm*}

test growth-2.4 {swings at one time fail} -body {
    measure::growth {1e-9 0.1 1e-9 0.2 1e-9 0.3}
} -returnCodes error -match glob -result {*one time*}

# package index

test package-1.1 {the packages load from the project root} -body {
    set script {lappend auto_path scripts/lib
        puts [list [package require shelq::measure] [package require shelq::bench]]}
    set here [pwd]
    cd $measure_test::root
    try {
        exec [info nameofexecutable] << $script
    } finally {
        cd $here
    }
} -result {1.0 1.0}

cleanupTests
