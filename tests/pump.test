package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval pump_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $pump_test::root scripts lib]
package require shelq::pump

# within a part in 1e6
proc pump_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-6 * max(abs($e), abs($a)) + 1e-30} {
            return 0
        }
    }
    return 1
}
customMatch near pump_test::near

# within 2 %, for tones taken from a detrended record
proc pump_test::two_percent {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 0.02 * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch two_percent pump_test::two_percent

# charge per cycle on a straight line through the static offset
proc pump_test::charge_line {slope offset lags} {
    return [lmap lag $lags {expr {$slope * ($lag - $offset)}}]
}

# edges of the detector at zero or given lags, 150 MHz
proc pump_test::detector_edges {lags up_delay dn_delay overlap} {
    set period [expr {1.0 / 150e6}]
    set lists {{} {} {} {} {} {}}
    set k 0
    foreach lag $lags {
        set ref [expr {1e-9 + $k * $period}]
        set fb [expr {$ref + $lag}]
        set up_rise [expr {$ref + $up_delay}]
        set dn_rise [expr {$fb + $dn_delay}]
        set fall [expr {max($up_rise, $dn_rise) + $overlap}]
        foreach index {0 1 2 3 4 5} value [list $ref $fb $up_rise $fall $dn_rise $fall] {
            lset lists $index end+1 $value
        }
        incr k
    }
    return $lists
}

# piecewise-linear records on the union of their corners, so crossings fall exactly
proc pump_test::linear_record {signals} {
    set grid {}
    foreach {name corners} $signals {
        foreach {t v} $corners {
            lappend grid $t
        }
    }
    set grid [lsort -real -unique $grid]
    set data [dict create time $grid]
    foreach {name corners} $signals {
        set values {}
        foreach t $grid {
            set value [lindex $corners end]
            foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
                if {$t1 ne "" && $t >= $t0 && $t <= $t1} {
                    set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                    break
                }
            }
            lappend values $value
        }
        dict set data $name $values
    }
    return $data
}

# the chip's inputs over two cycles: ref 120 ps behind a 40 ps source edge with a 100 ps ramp,
# fb starting 25 ps after the end of a 50 ps div4 fall with a 60 ps ramp
proc pump_test::input_record {{fb_start 6.075e-9}} {
    set period [expr {1.0 / 150e6}]
    set source {0 0}
    set ref {0 0}
    set div4 {0 0}
    set fb {0 0}
    foreach k {0 1} {
        set t [expr {6e-9 + $k * $period}]
        set f [expr {$fb_start + $k * $period}]
        lappend source $t 0 [expr {$t + 40e-12}] 1.8 [expr {$t + 3e-9}] 1.8 [expr {$t + 3.04e-9}] 0
        lappend ref [expr {$t + 120e-12}] 0 [expr {$t + 220e-12}] 1.8 [expr {$t + 3.1e-9}] 1.8 [expr {$t + 3.2e-9}] 0
        lappend div4 [expr {$t - 1.7e-9}] 0 [expr {$t - 1.65e-9}] 1.8 [expr {$t}] 1.8 [expr {$t + 50e-12}] 0
        lappend fb $f 0 [expr {$f + 60e-12}] 1.8 [expr {$f + 3e-9}] 1.8 [expr {$f + 3.06e-9}] 0
    }
    lappend source 2e-8 0
    lappend ref 2e-8 0
    lappend div4 2e-8 0
    lappend fb 2e-8 0
    return [pump_test::linear_record [list v(ref_in) $source v(ref) $ref v(div4) $div4 v(fb) $fb]]
}

# cycle charges

test cycle_charges-1.1 {one window a reference edge, both signs} -body {
    set data [measure::read_wrdata [file join $pump_test::cases pump_pulses.wrdata]]
    pump::cycle_charges [dict get $data time] [dict get $data i(vhold)] {0.5e-9 1.5e-9} 1e-9
} -match near -result {1.0e-14 -3.0e-15}

test cycle_charges-1.2 {a window that cuts a pulse takes the part inside it} -body {
    set data [measure::read_wrdata [file join $pump_test::cases pump_pulses.wrdata]]
    pump::cycle_charges [dict get $data time] [dict get $data i(vhold)] {0.98e-9} 1e-9
} -match near -result {2.5e-15}

test cycle_charges-2.1 {a window beyond the record fails} -body {
    set data [measure::read_wrdata [file join $pump_test::cases pump_pulses.wrdata]]
    pump::cycle_charges [dict get $data time] [dict get $data i(vhold)] {0.5e-9 1.6e-9} 1e-9
} -returnCodes error -match glob -result {*not inside the record*}

test cycle_charges-2.2 {a garbled current fails} -body {
    pump::cycle_charges {0 1e-9 2e-9} {0 x 0} {1e-9} 1e-9
} -returnCodes error -match glob -result {*current element 1 is not a finite number*}

test cycle_charges-2.3 {unequal lengths fail} -body {
    pump::cycle_charges {0 1e-9 2e-9} {0 0} {1e-9} 1e-9
} -returnCodes error -match glob -result {*3 times against 2*}

# feedback offsets

test offsets-1.1 {lag of each feedback edge, both signs} -body {
    pump::offsets {1e-9 2e-9 3e-9} {0.99e-9 2.02e-9 3e-9} 1e-9
} -match near -result {-1e-11 2e-11 0}

test offsets-1.2 {swapped inputs give the opposite signs} -body {
    pump::offsets {0.99e-9 2.02e-9 3e-9} {1e-9 2e-9 3e-9} 1e-9
} -match near -result {1e-11 -2e-11 0}

test offsets-2.1 {a missing feedback edge fails} -body {
    pump::offsets {1e-9 2e-9 3e-9} {0.99e-9 2.02e-9} 1e-9
} -returnCodes error -match glob -result {*no feedback edge within half a period of the reference edge at 3e-9*}

test offsets-2.2 {an empty edge list fails} -body {
    pump::offsets {} {1e-9 2e-9} 1e-9
} -returnCodes error -match glob -result {*0 edges*}

# charge line

test gain-1.1 {slope and static offset of a line with the feedback leading} -body {
    set lags {0 -1e-12 1e-12 -3e-12 3e-12 -5e-12 5e-12}
    set offsets [lmap lag $lags {expr {-7e-12 + $lag}}]
    set result [pump::gain $offsets [pump_test::charge_line 3.1e-4 -7e-12 $offsets] -7e-12]
    list [dict get $result icp_eff_a] [dict get $result offset_s]
} -match near -result {3.1e-4 -7e-12}

test gain-1.2 {slope and static offset with the feedback lagging} -body {
    set offsets {9e-12 10e-12 11e-12 12e-12 14e-12 15e-12 16e-12}
    set result [pump::gain $offsets [pump_test::charge_line 2.6e-4 12.5e-12 $offsets] 12e-12]
    list [dict get $result icp_eff_a] [dict get $result offset_s]
} -match near -result {2.6e-4 12.5e-12}

test gain-1.3 {points beyond the near range leave the slope alone} -body {
    set offsets {-50e-12 -5e-12 -3e-12 0 3e-12 5e-12 50e-12}
    set charges [pump_test::charge_line 2.6e-4 0 $offsets]
    lset charges 0 -5e-15
    lset charges end 5e-15
    dict get [pump::gain $offsets $charges 0] icp_eff_a
} -match near -result {2.6e-4}

test gain-2.1 {a falling line, as from swapped inputs, fails} -body {
    set offsets {-5e-12 -3e-12 0 3e-12 5e-12}
    pump::gain $offsets [pump_test::charge_line -2.6e-4 0 $offsets] 0
} -returnCodes error -match glob -result {*not positive*}

test gain-2.2 {points on one side only fail} -body {
    set offsets {1e-12 2e-12 3e-12 4e-12}
    pump::gain $offsets [pump_test::charge_line 2.6e-4 0 $offsets] 0
} -returnCodes error -match glob -result {*both sides*}

test gain-2.3 {a garbled charge fails} -body {
    pump::gain {-1e-12 0 1e-12} {-1e-16 nan 1e-16} 0
} -returnCodes error -match glob -result {*charges element 1 is not a finite number*}

test zero_offset-1.1 {crossing between the two points that change sign} -body {
    set offsets {0 -10e-12 10e-12 -20e-12 20e-12}
    pump::zero_offset $offsets [pump_test::charge_line 2.6e-4 4e-12 $offsets]
} -match near -result {4e-12}

test zero_offset-1.2 {a leading crossing} -body {
    set offsets {0 -10e-12 10e-12 -20e-12 20e-12}
    pump::zero_offset $offsets [pump_test::charge_line 3.5e-4 -13e-12 $offsets]
} -match near -result {-13e-12}

test zero_offset-2.1 {a falling charge fails as a wrong sign} -body {
    set offsets {-10e-12 0 10e-12}
    pump::zero_offset $offsets [pump_test::charge_line -2.6e-4 0 $offsets]
} -returnCodes error -match glob -result {*wrong sign or swapped inputs*}

test zero_offset-2.2 {no crossing fails} -body {
    pump::zero_offset {-10e-12 0 10e-12} {1e-15 2e-15 3e-15}
} -returnCodes error -match glob -result {*crosses zero 0 times*}

test chord-1.1 {zero of the chord, the upper end from its second cycle} -body {
    lassign [pump::chord {-50e-12 50e-12 50e-12} {-1.5e-14 8.0e-15 1.0e-14}] side zero
    list $side [expr {round($zero * 1e15) / 1e15}]
} -result {zero 1e-11}

test chord-1.2 {a leading offset} -body {
    lassign [pump::chord {-40e-12 60e-12 60e-12} {-3.0e-15 3.0e-14 2.7e-14}] side zero
    list $side [expr {round($zero * 1e15) / 1e15}]
} -result {zero -3e-11}

test chord-1.3 {charge below zero at both ends moves the chord up} -body {
    pump::chord {-50e-12 50e-12 50e-12} {-2.0e-14 -4.0e-15 -5.0e-15}
} -result {above {}}

test chord-1.4 {charge above zero at both ends moves the chord down} -body {
    pump::chord {-50e-12 50e-12 50e-12} {3.0e-15 2.0e-14 2.2e-14}
} -result {below {}}

test chord-2.1 {a falling chord, as from swapped inputs, fails} -body {
    pump::chord {-50e-12 50e-12 50e-12} {1.0e-14 -8.0e-15 -9.0e-15}
} -returnCodes error -match glob -result {*wrong sign or swapped inputs*}

test chord-2.2 {cycles out of order fail} -body {
    pump::chord {50e-12 -50e-12 -50e-12} {1.0e-14 -8.0e-15 -9.0e-15}
} -returnCodes error -match glob -result {*not a lower lag and an upper lag twice*}

test chord-2.3 {two cycles alone fail} -body {
    pump::chord {-50e-12 50e-12} {-1.0e-14 1.0e-14}
} -returnCodes error -match glob -result {*three cycles*}

test chord-2.4 {a garbled charge fails} -body {
    pump::chord {-50e-12 50e-12 50e-12} {-1.0e-14 x 1.0e-14}
} -returnCodes error -match glob -result {*charges element 1 is not a finite number*}

# detector timing

test pulse_timing-1.1 {overlap and delays at zero lag} -body {
    set result [pump::pulse_timing {*}[pump_test::detector_edges {0 0 0} 80e-12 95e-12 200e-12] [expr {1 / 150e6}]]
    lmap key {reset_overlap_s delay_s up_delay_s dn_delay_s} {dict get $result $key}
} -match near -result {200e-12 87.5e-12 80e-12 95e-12}

test pulse_timing-1.2 {delays are taken from each output's own input edge} -body {
    set result [pump::pulse_timing {*}[pump_test::detector_edges {30e-12 -20e-12} 80e-12 95e-12 150e-12] [expr {1 / 150e6}]]
    lmap key {reset_overlap_s up_delay_s dn_delay_s} {dict get $result $key}
} -match near -result {150e-12 80e-12 95e-12}

test pulse_timing-2.1 {up rising before its reference edge fails} -body {
    set edges [pump_test::detector_edges {0 0} 80e-12 95e-12 200e-12]
    lset edges 2 [lmap time [lindex $edges 2] {expr {$time - 100e-12}}]
    pump::pulse_timing {*}$edges [expr {1 / 150e6}]
} -returnCodes error -match glob -result {*rises before its input edge*}

test pulse_timing-2.2 {a missing down pulse fails} -body {
    set edges [pump_test::detector_edges {0 0 0} 80e-12 95e-12 200e-12]
    lset edges 4 [lrange [lindex $edges 4] 0 1]
    lset edges 5 [lrange [lindex $edges 5] 0 1]
    pump::pulse_timing {*}$edges [expr {1 / 150e6}]
} -returnCodes error -match glob -result {*0 dn rise edges*}

test pulse_timing-2.3 {a garbled edge fails} -body {
    set edges [pump_test::detector_edges {0 0} 80e-12 95e-12 200e-12]
    lset edges 3 1 garbage
    pump::pulse_timing {*}$edges [expr {1 / 150e6}]
} -returnCodes error -match glob -result {*up fall element 1 is not a finite number*}

# detrend

test detrend-1.1 {a line comes out as zeros} -body {
    set times {0 1e-9 2.5e-9 4e-9}
    set out [pump::detrend $times [lmap t $times {expr {0.85 + 2e6 * $t}}]]
    expr {max(abs([lindex $out 0]), abs([lindex $out 1]), abs([lindex $out 2]), abs([lindex $out 3])) < 1e-12}
} -result 1

test detrend-1.2 {a tone on a ramp keeps its amplitude at the reference rate} -body {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 8 / 150e6 / 800}]
        lappend times $t
        lappend values [expr {0.85 + 3e4 * $t + 2e-3 * sin(2 * $pi * 150e6 * $t) + 5e-4 * cos($pi * 150e6 * $t)}]
    }
    set out [pump::detrend $times $values]
    list [measure::tone_amplitude $times $out 150e6] [measure::tone_amplitude $times $out 75e6]
} -match two_percent -result {2.0e-03 5.0e-04}

test detrend-2.1 {a garbled value fails} -body {
    pump::detrend {0 1 2} {0 oops 2}
} -returnCodes error -match glob -result {*values element 1 is not a finite number*}

test detrend-2.2 {one time alone fails} -body {
    pump::detrend {0} {1}
} -returnCodes error -match glob -result {*two or more*}

# settle time

test settle_time-1.1 {last sample outside the band} -body {
    pump::settle_time {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 1e-4 2.5e-4 2.55e-4 2.6e-4 2.6e-4} 0.02
} -match near -result {2e-9}

test settle_time-1.2 {a negative current settles the same way} -body {
    pump::settle_time {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 -1e-4 -2.5e-4 -2.58e-4 -2.6e-4 -2.6e-4} 0.02
} -match near -result {2e-9}

test settle_time-1.3 {an overshoot counts until it is back in the band} -body {
    pump::settle_time {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 3e-4 2.5e-4 2.7e-4 2.6e-4 2.6e-4} 0.02
} -match near -result {3e-9}

test settle_time-2.1 {a record that ends off its band fails} -body {
    pump::settle_time {0 1e-9} {0 0} 0.02
} -returnCodes error -match glob -result {*not zero*}

test settle_time-2.2 {a garbled time fails} -body {
    pump::settle_time {0 x 2e-9} {0 1 1} 0.02
} -returnCodes error -match glob -result {*times element 1 is not a finite number*}

# pump wake after cp_en

# a current that is off for 100 ns, rises on a straight line to 200 uA at 200 ns and then holds
set pump_test::wake_times {-5e-9 0 100e-9 200e-9 400e-9}
set pump_test::wake_currents {0 0 0 200e-6 200e-6}

test wake_gains-1.1 {bin means over the settled current, at the bin centres} -body {
    set gains [pump::wake_gains $pump_test::wake_times $pump_test::wake_currents 10e-9]
    set picked {}
    foreach {time gain} $gains {
        if {[lsearch -exact {95 105 155 195 305} [expr {round($time * 1e9)}]] >= 0} {
            lappend picked $time $gain
        }
    }
    set picked
} -match near -result {95e-9 0 105e-9 0.05 155e-9 0.55 195e-9 0.95 305e-9 1}

test wake_gains-1.2 {a down current of the other sign gives the same gains} -body {
    set up [pump::wake_gains $pump_test::wake_times $pump_test::wake_currents 10e-9]
    set down [pump::wake_gains $pump_test::wake_times [lmap value $pump_test::wake_currents {expr {-$value}}] 10e-9]
    pump_test::near $up $down
} -result 1

test wake_gains-2.1 {a current still rising at the end of the record fails} -body {
    pump::wake_gains {0 400e-9} {0 200e-6} 10e-9
} -returnCodes error -match glob -result {*has not woken*}

test wake_gains-2.2 {a record too short for twenty bins fails} -body {
    pump::wake_gains {0 100e-9} {1e-6 1e-6} 10e-9
} -returnCodes error -match glob -result {*9 bins*}

test wake_gains-2.3 {a record that starts after the enable fails} -body {
    pump::wake_gains {1e-9 400e-9} {1e-6 1e-6} 10e-9
} -returnCodes error -match glob -result {*starts after the enable*}

test wake_gains-2.4 {a garbled current fails} -body {
    pump::wake_gains {0 200e-9 400e-9} {0 2e-4 2x-4} 10e-9
} -returnCodes error -match glob -result {*not a finite number*}

test wake_points-1.1 {a dead time, a ramp and a plateau keep their corners} -body {
    set samples {}
    foreach time {0 1 2 3 4 5 6 7 8 9 10} {
        lappend samples $time [expr {$time <= 3 ? 0.0 : ($time >= 5 ? 1.0 : ($time - 3) / 2.0)}]
    }
    pump::wake_points $samples 0.01
} -match near -result {0 0 3 0 5 1 10 1}

test wake_points-1.2 {a sample off a line by more than the tolerance keeps its own point} -body {
    pump::wake_points {0 0 1 0 2 0.05 3 0 4 0} 0.01
} -match near -result {0 0 1 0 2 0.05 3 0 4 0}

test wake_points-2.1 {times that do not increase fail} -body {
    pump::wake_points {0 0 2 0.5 1 1} 0.01
} -returnCodes error -match glob -result {*}

test wake_points-2.2 {a tolerance of zero fails} -body {
    pump::wake_points {0 0 1 0.5 2 1} 0
} -returnCodes error -match glob -result {*tolerance must be positive*}

test wake_lines-1.1 {a wake from 2.5 ns gains a point at zero, and both hold to 1000 us} -body {
    pump::wake_lines cp_en_a 0.9 {2.5e-9 0 3.3e-7 0.02 3.5e-7 1.3 3.7e-7 1.0} {0 0 3.1e-7 0.2 3.5e-7 1.0}
} -result {* pump wake
bage 0 age i=v(cp_en_a)>0.9 ? (v(age)<100 ? 1e-6 : 0) : -1e-3*v(age)
cage age 0 1e-12
bup_gain up_gain 0 v=pwl(v(age), 0, 0, 0.0025, 0, 0.33, 0.02, 0.35, 1.3, 0.37, 1.0, 1000, 1.0)
bdn_gain dn_gain 0 v=pwl(v(age), 0.0, 0, 0.31, 0.2, 0.35, 1.0, 1000, 1.0)

}

test wake_lines-2.1 {a wake without a whole pair fails} -body {
    pump::wake_lines cp_en 0.5 {0 0 3.1e-7} {0 0 3.1e-7 1.0}
} -returnCodes error -result {pump: the up wake is not two or more time and gain pairs}

test wake_lines-2.2 {a garbled gain fails} -body {
    pump::wake_lines cp_en 0.5 {0 0 3.1e-7 1.0} {0 0 3.1e-7 1x}
} -returnCodes error -match glob -result {*dn wake gain is not a finite number*}

test wake_lines-2.3 {times that do not increase fail} -body {
    pump::wake_lines cp_en 0.5 {0 0 3.1e-7 0.5 3.0e-7 1.0} {0 0 3.1e-7 1.0}
} -returnCodes error -result {pump: the up wake has times that do not increase}

test wake_lines-2.4 {a garbled threshold fails} -body {
    pump::wake_lines cp_en half {0 0 3.1e-7 1.0} {0 0 3.1e-7 1.0}
} -returnCodes error -match glob -result {*threshold is not a finite number*}

# input timing and placement of the chip's inputs

test input_timing-1.1 {delays at mid-supply and the 10 to 90 % rise of ref} -body {
    set timing [pump::input_timing [pump_test::input_record] 1.8]
    lmap key {ref_delay_s fb_delay_s ref_edge_s} {dict get $timing $key}
} -match near -result {150e-12 80e-12 80e-12}

test input_timing-1.2 {a later fb gives a longer delay, ref unchanged} -body {
    set timing [pump::input_timing [pump_test::input_record 6.175e-9] 1.8]
    lmap key {ref_delay_s fb_delay_s ref_edge_s} {dict get $timing $key}
} -match near -result {150e-12 180e-12 80e-12}

test input_timing-2.1 {a missing vector fails} -body {
    pump::input_timing [dict remove [pump_test::input_record] v(div4)] 1.8
} -returnCodes error -result {pump: no v(div4) in the record of the inputs}

test input_timing-2.2 {a reference that never reaches 90 % fails} -body {
    pump::input_timing [pump_test::input_record] 2.2
} -returnCodes error -match glob -result {pump: the inputs gave 0 edges on high, 2 were driven}

test input_timing-2.3 {an fb far from every div4 fall fails} -body {
    pump::input_timing [pump_test::input_record 6.8e-9] 1.8
} -returnCodes error -result {pump: fb does not rise within 0.5 ns of a div4 fall}

test input_timing-2.4 {a garbled supply fails} -body {
    pump::input_timing [pump_test::input_record] 1.8V
} -returnCodes error -match glob -result {*vdd is not a finite number*}

test shift-1.1 {measured offsets behind their lags} -body {
    pump::shift {10e-12 21e-12 32e-12} {5e-12 15e-12 25e-12}
} -match near -result 6e-12

test shift-1.2 {measured offsets ahead of their lags} -body {
    pump::shift {5e-12 15e-12 25e-12} {10e-12 21e-12 32e-12}
} -match near -result -6e-12

test shift-2.1 {unequal lengths fail} -body {
    pump::shift {5e-12 15e-12} {10e-12 21e-12 32e-12}
} -returnCodes error -result {pump: 2 measured offsets against 3 placed lags}

test shift-2.2 {a garbled lag fails} -body {
    pump::shift {5e-12 15e-12} {10e-12 x}
} -returnCodes error -match glob -result {*lags*}

cleanupTests
