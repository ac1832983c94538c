package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval top_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $top_test::root scripts lib]
package require shelq::top

proc top_test::near {expected actual} {
    return [expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * abs($expected) + 1e-21}]
}
customMatch near top_test::near

# edges of a 1 s period from start to stop, with one edge dropped at each time in missing
proc top_test::ticks {start stop {missing {}}} {
    set edges {}
    for {set t $start} {$t <= $stop} {incr t} {
        if {$t in $missing} continue
        lappend edges [expr {double($t)}]
    }
    return $edges
}

# cycle counts

test top-counts-1 {32 fast edges in each feedback cycle, with feedback edges right on fast edges} -body {
    set feedback {}
    foreach k {0 1 2 3 4} jitter {1e-6 -1e-6 1e-6 -1e-6 1e-6} {
        lappend feedback [expr {10 + 32 * $k + $jitter}]
    }
    top::cycle_counts [top_test::ticks 0 200] $feedback
} -result {32 32 32 32}

test top-counts-2 {a slipped fast cycle shows in one window only} -body {
    top::cycle_counts [top_test::ticks 0 200 {75}] {10.3 42.3 74.3 106.3 138.3}
} -result {32 32 31 32}

test top-counts-3 {an extra fast edge counts 33} -body {
    set fast [lsort -real [concat [top_test::ticks 0 200] 50.5]]
    top::cycle_counts $fast {10.3 42.3 74.3 106.3}
} -result {32 33 32}

test top-counts-4 {feedback edges outside the fast edges fail} -body {
    top::cycle_counts {0 1 2 3} {10 20 30}
} -returnCodes error -match glob -result {*feedback edges lie inside*}

test top-counts-5 {garbled edges fail} -body {
    top::cycle_counts {0 1 x 3} {0.5 2.5}
} -returnCodes error -match glob -result {*not a finite number*}

test top-count-error-1 {worst count error in either order} -body {
    list [top::count_error {32 33 30} 32] [top::count_error {30 33 32} 32] [top::count_error {8 8} 8]
} -result {2 2 0}

# band choice

test top-band-1 {nearest band wins, bank bracketing the target} -body {
    top::band_choice {0 5.15e9 7 4.784e9 6 4.822e9 15 4.45e9} 4.8e9
} -result 7

test top-band-2 {the same in another order, nearer band above the target} -body {
    top::band_choice {15 4.45e9 6 4.81e9 7 4.784e9 0 5.15e9} 4.8e9
} -result 6

test top-band-3 {band_fail when the bank lies below the target} -body {
    top::band_choice {0 4.79e9 15 4.2e9} 4.8e9
} -returnCodes error -match glob -result {*band_fail*}

test top-band-4 {band_fail when the bank lies above the target} -body {
    top::band_choice {0 5.5e9 15 4.81e9} 4.8e9
} -returnCodes error -match glob -result {*band_fail*}

test top-band-5 {an end band not measured fails} -body {
    top::band_choice {0 5.15e9 7 4.8e9} 4.8e9
} -returnCodes error -match glob -result {*band 15 was not measured*}

test top-band-6 {a garbled frequency fails} -body {
    top::band_choice {0 5.15e9 7 fast 15 4.45e9} 4.8e9
} -returnCodes error -match glob -result {*not a finite number*}

# pump table

test top-pump-1 {codes of several bands from the table line} -body {
    set path [file join $top_test::cases pump_table.svh]
    lmap band {0 1 2 15} {top::pump_code $band $path}
} -result {3 0 1 2}

test top-pump-2 {a table that is not 32 bits fails} -body {
    top::pump_code 0 [file join $top_test::cases pump_table_garbled.svh]
} -returnCodes error -match glob -result {*not 32 bits*}

test top-pump-3 {a missing table fails} -body {
    top::pump_code 0 [file join $top_test::cases no_such_table.svh]
} -returnCodes error -match glob -result {*no pump table*}

test top-pump-4 {a band outside the bank fails} -body {
    top::pump_code 16 [file join $top_test::cases pump_table.svh]
} -returnCodes error -match glob -result {*band must be*}

# settling

test top-slope-1 {slope of a line, per index} -body {
    top::slope {1.0 3.0 5.0 7.0}
} -match near -result 2.0

test top-settled-1 {a decaying error settles once its slope over 80 cycles is small} -body {
    set errors {}
    for {set k 0} {$k < 200} {incr k} {
        lappend errors [expr {1e-9 * exp(-$k / 10.0)}]
    }
    top::settled_at $errors
} -result 123

test top-settled-2 {a steady drift of 0.2 ps a cycle never settles} -body {
    set errors {}
    for {set k 0} {$k < 100} {incr k} {
        lappend errors [expr {0.2e-12 * $k}]
    }
    top::settled_at $errors
} -result -1

test top-settled-3 {a settled stretch that drifts again at the end does not count} -body {
    set errors {}
    for {set k 0} {$k < 200} {incr k} {
        lappend errors [expr {$k < 150 ? 0.0 : 0.15e-12 * ($k - 150)}]
    }
    top::settled_at $errors
} -result -1

test top-settled-4 {one step of a 4.2 ps time grid in a settled record does not trip it} -body {
    set errors {}
    for {set k 0} {$k < 200} {incr k} {
        lappend errors [expr {$k < 130 ? 10e-12 : 14.2e-12}]
    }
    top::settled_at $errors
} -result 79

test top-settled-5 {a step of 6 ps holds the settling back until it leaves the span's middle} -body {
    set errors {}
    for {set k 0} {$k < 200} {incr k} {
        lappend errors [expr {$k < 130 ? 10e-12 : 16e-12}]
    }
    top::settled_at $errors
} -result 183

test top-settled-6 {a garbled error fails} -body {
    top::settled_at [concat [lrepeat 90 0.0] nan]
} -returnCodes error -match glob -result {*not a finite number*}

test top-tail-1 {even-odd difference of an alternating error, with its sign} -body {
    set errors {}
    for {set k 0} {$k < 80} {incr k} {
        lappend errors [expr {$k % 2 ? -30e-12 : -23e-12}]
    }
    set tail [top::tail $errors]
    list [format %.3g [dict get $tail even_odd]] [format %.3g [dict get $tail pp]] [format %.4g [dict get $tail mean]]
} -result {7e-12 7e-12 -2.65e-11}

test top-tail-2 {the same alternation in the other phase gives the other sign} -body {
    set errors {}
    for {set k 0} {$k < 81} {incr k} {
        lappend errors [expr {$k % 2 ? -30e-12 : -23e-12}]
    }
    format %.3g [dict get [top::tail [lrange $errors 1 end]] even_odd]
} -result -7e-12

test top-tail-3 {too short a record fails} -body {
    top::tail [lrepeat 79 0.0]
} -returnCodes error -match glob -result {*at least 80*}

# vco fit

test top-fit-vctrl-1 {linear band} -body {
    top::fit_vctrl {f0 4.78e9 v0 0.85 kvco 100e6 kvco2 0.0} 4.8e9
} -match near -result 1.05

test top-fit-vctrl-2 {quadratic band, root nearest v0} -body {
    top::fit_vctrl {f0 4.78e9 v0 0.85 kvco 100e6 kvco2 -20e6} 4.8e9
} -match near -result [expr {0.85 + (100e6 - sqrt(100e6 ** 2 - 4 * 20e6 * 20e6)) / (2 * 20e6)}]

# records

test top-integral-1 {integral of a ramp between interpolated limits} -body {
    top::integral {0 1 2 3} {0 1 2 3} 0.5 2.5
} -match near -result 3.0

test top-integral-2 {limits outside the record fail} -body {
    top::integral {0 1 2 3} {0 1 2 3} 0.5 4
} -returnCodes error -match glob -result {*outside the record*}

test top-settle-time-1 {first time after which a step stays within tolerance} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 1e-9}]
        lappend values [expr {1.0 - exp(-$k / 10.0)}]
    }
    top::settle_time $times $values 5e-9 0.02
} -match near -result 40e-9

test top-settle-time-2 {a record still moving at its end fails} -body {
    top::settle_time {0 1 2 3 4 5} {0 1 2 3 4 5} 1 0.1
} -returnCodes error -match glob -result {*not settled*}

test top-lock-time-1 {lock from the first edge of the settled ilfd phase} -body {
    set ilfd {0.2 4.5 8.9 13.4}
    for {set k 0} {$k < 40} {incr k} {
        lappend ilfd [expr {17.7 + 4 * $k}]
    }
    top::lock_time [top_test::ticks 0 200] $ilfd
} -match near -result 17.7

test top-lock-time-2 {an ilfd at a third of the vco never locks} -body {
    set ilfd {}
    for {set k 0} {$k < 60} {incr k} {
        lappend ilfd [expr {0.5 + 3 * $k}]
    }
    top::lock_time [top_test::ticks 0 200] $ilfd
} -returnCodes error -match glob -result {*not locked*}

test top-lock-time-3 {edges scattered by 0.05 of a vco cycle about a fixed phase are locked} -body {
    set ilfd {}
    for {set k 0} {$k < 40} {incr k} {
        lappend ilfd [expr {0.3 + 4 * $k + ($k % 2 ? 0.05 : -0.05)}]
    }
    top::lock_time [top_test::ticks 0 200] $ilfd
} -match near -result 0.25

test top-lock-time-4 {a slow slip of 0.01 vco cycle an ilfd cycle is not locked} -body {
    set ilfd {}
    for {set k 0} {$k < 40} {incr k} {
        lappend ilfd [expr {0.3 + 4.01 * $k}]
    }
    top::lock_time [top_test::ticks 0 200] $ilfd
} -returnCodes error -match glob -result {*not locked*}

test top-lock-time-5 {a record too short to judge fails} -body {
    top::lock_time [top_test::ticks 0 200] {0.5 4.5 8.5 12.5}
} -returnCodes error -match glob -result {*needed*}

test top-bins-1 {bin means of a ramp} -body {
    lmap {end mean} [top::bin_means {0 0.5 1 1.5 2 2.5 3} {0 0.5 1 1.5 2 2.5 3} 1] {format %.2f $mean}
} -result {0.50 1.50 2.50}

test top-peaks-1 {peak of a differential sine in each cycle} -body {
    set times {}
    set p {}
    set n {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k / 100.0}]
        lappend times $t
        lappend p [expr {0.9 + 0.25 * sin(2 * $pi * $t - 0.1)}]
        lappend n [expr {0.9 - 0.25 * sin(2 * $pi * $t - 0.1)}]
    }
    lmap {edge peak} [top::cycle_peaks $times $p $n] {format %.3f $peak}
} -result {0.500 0.500 0.500}

# standby droop

# a C1 record from start, sampled every step seconds, moving at slope V/s
proc top_test::ramp {start step count slope {level 0.8}} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        lappend times $t
        lappend values [expr {$level + $slope * ($t - $start)}]
    }
    return [list $times $values]
}

test top-droop-1 {C1 falling 5 mV in 1 ms of a 12 pF line draws 60 pA} -body {
    lassign [top_test::ramp 0 1e-4 21 -5.0] times values
    set result [top::standby_droop $times $values 1e-3 12e-12]
    list [format %.4g [dict get $result droop_v]] [format %.4g [dict get $result leak_a]]
} -result {-0.005 6e-11}

test top-droop-2 {C1 rising gives a positive droop and a negative leakage} -body {
    lassign [top_test::ramp 0 1e-4 21 20.0] times values
    set result [top::standby_droop $times $values 1e-3 10e-12]
    list [format %.4g [dict get $result droop_v]] [format %.4g [dict get $result leak_a]]
} -result {0.02 -2e-10}

test top-droop-3 {the end of the span between two samples, record starting late} -body {
    lassign [top_test::ramp 2e-6 3e-4 5 -5.0] times values
    format %.4g [dict get [top::standby_droop $times $values 1e-3 12e-12] droop_v]
} -result -0.005

test top-droop-4 {a record ending before the span fails} -body {
    lassign [top_test::ramp 0 1e-4 9 -5.0] times values
    top::standby_droop $times $values 1e-3 12e-12
} -returnCodes error -match glob -result {*standby record ends*}

test top-droop-5 {a garbled sample fails} -body {
    top::standby_droop {0 5e-4 1e-3} {0.8 nan 0.79} 1e-3 12e-12
} -returnCodes error -match glob -result {*not a finite number*}

test top-droop-6 {a C1 that is not positive fails} -body {
    top::standby_droop {0 5e-4 1e-3} {0.8 0.8 0.79} 1e-3 -12e-12
} -returnCodes error -match glob -result {*C1 measured as*}

test top-droop-7 {times and values of unequal length fail} -body {
    top::standby_droop {0 5e-4 1e-3} {0.8 0.8} 1e-3 12e-12
} -returnCodes error -match glob -result {*3 times and 2 values*}

test top-leakage-1 {the standby run fails without its corner} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    top::standby_leakage [dict create band 7 code 4 icp_code 0 vctrl 0.85]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_* is not set*}

# start of the ten-cycle runs

proc top_test::close {expected actual} {
    if {[catch {llength $actual} count] || $count != [llength $expected]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-6 * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch close top_test::close

# a 4.8 GHz tank on 0.9 V, vctrl at level with a ripple at twice its rate, C1 at cap
proc top_test::start_record {level cap {stop 10e-9}} {
    set pi [expr {acos(-1.0)}]
    set step [expr {1.0 / (4.8e9 * 50)}]
    set record [dict create time {} v(xtop.xpll.vco_p) {} v(xtop.xpll.vco_n) {} v(vctrl) {} v(xtop.xpll.xlpf.nc) {}]
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {2 * $pi * 4.8e9 * $t}]
        dict lappend record time $t
        dict lappend record v(xtop.xpll.vco_p) [expr {0.9 + 0.3 * sin($phase)}]
        dict lappend record v(xtop.xpll.vco_n) [expr {0.9 - 0.3 * sin($phase)}]
        dict lappend record v(vctrl) [expr {$level + 0.03 * cos(2 * $phase)}]
        dict lappend record v(xtop.xpll.xlpf.nc) $cap
    }
    return $record
}

test top-cycle-mean-1 {a ripple at the edge rate averages out over whole cycles} -body {
    set record [top_test::start_record 1.0 0.98]
    set edges [top::differential_edges $record v(xtop.xpll.vco_p) v(xtop.xpll.vco_n)]
    top::cycle_mean [dict get $record time] [dict get $record v(vctrl)] [lrange $edges 3 20]
} -match close -result 1.0

test top-cycle-mean-2 {one edge gives no mean} -body {
    top::cycle_mean {0 1 2} {1 1 1} {0.5}
} -returnCodes error -match glob -result {*at least 2 are needed*}

test top-cycle-mean-3 {a garbled sample fails} -body {
    top::cycle_mean {0 1 2} {1 x 1} {0.5 1.5}
} -returnCodes error -match glob -result {*not a finite number*}

test top-start-state-1 {frequency, vctrl, C1 and their difference before the release} -body {
    set state [top::start_state [top_test::start_record 1.0 0.98] 6e-9 10e-9]
    list [top_test::close 4.8e9 [dict get $state f]] [top_test::close 1.0 [dict get $state vctrl_v]] \
        [top_test::close 0.98 [dict get $state vcap_v]] [top_test::close 0.02 [dict get $state imbalance_v]]
} -result {1 1 1 1}

test top-start-state-2 {C2 below C1 gives a negative imbalance} -body {
    dict get [top::start_state [top_test::start_record 0.95 0.97] 6e-9 10e-9] imbalance_v
} -match close -result -0.02

test top-start-state-3 {a record without C1 fails} -body {
    top::start_state [dict remove [top_test::start_record 1.0 0.98] v(xtop.xpll.xlpf.nc)] 6e-9 10e-9
} -returnCodes error -match glob -result {*not known in dictionary*}

test top-start-state-4 {a window with no tank cycles fails} -body {
    top::start_state [top_test::start_record 1.0 0.98 2e-9] 6e-9 10e-9
} -returnCodes error -match glob -result {*0 vco edges*}

test top-start-offset-1 {offset that a 14 ns decay leaves at 10 ns} -body {
    top::start_offset 10e-9 [expr {0.04 * exp(-10.0 / 14)}] 14e-9
} -match close -result 0.04

test top-start-offset-2 {a negative imbalance keeps its sign} -body {
    top::start_offset 4e-9 [expr {-0.01 * exp(-0.5)}] 8e-9
} -match close -result -0.01

test top-start-offset-3 {a time constant that is not positive fails} -body {
    top::start_offset 10e-9 0.02 0
} -returnCodes error -match glob -result {*positive time constant*}

test top-start-offset-4 {a garbled imbalance fails} -body {
    top::start_offset 10e-9 x 14e-9
} -returnCodes error -match glob -result {*not a finite number*}

test top-secant-1 {vctrl between two points on a line} -body {
    list [top::secant_vctrl {0.9 4.79e9 1.0 4.81e9} 4.8e9] [top::secant_vctrl {1.0 4.81e9 0.9 4.79e9} 4.805e9]
} -match close -result {0.95 0.975}

test top-secant-2 {the last two points are used} -body {
    top::secant_vctrl {0.5 1e9 0.9 4.79e9 1.0 4.81e9} 4.8e9
} -match close -result 0.95

test top-secant-3 {two points of one frequency fail} -body {
    top::secant_vctrl {0.9 4.8e9 1.0 4.8e9} 4.8e9
} -returnCodes error -match glob -result {*do not tune*}

test top-secant-4 {one point or a garbled one fails} -body {
    list [catch {top::secant_vctrl {0.9 4.8e9} 4.8e9}] [catch {top::secant_vctrl {0.9 4.8e9 1.0 nope} 4.8e9}]
} -result {1 1}

test top-worst-start-1 {the larger figure wins in either order} -body {
    list [top::worst_start {lag 3.5 lead 12.25}] [top::worst_start {lag 12.25 lead 3.5}]
} -result {{start lead value 12.25} {start lag value 12.25}}

test top-worst-start-2 {a garbled figure fails} -body {
    top::worst_start {lag 3.5 lead n/a}
} -returnCodes error -match glob -result {*not a finite number*}

test top-worst-start-3 {no figures fail} -body {
    list [catch {top::worst_start {}}] [catch {top::worst_start {lag}}]
} -result {1 1}

# vco edges swept sinusoidally by spread about 4.8 GHz over 200 ns, and ilfd edges on every
# fourth of them moved by slope vco cycles a hertz of f / 4
proc top_test::pulled {slope spread} {
    set pi [expr {acos(-1.0)}]
    set t 0.0
    set k 0
    set vco {}
    set ilfd {}
    while {$t < 200e-9} {
        set f [expr {4.8e9 + $spread * sin(2 * $pi * $t / 200e-9)}]
        lappend vco $t
        if {$k % 4 == 0} {
            lappend ilfd [expr {$t + $slope * ($f / 4 - 1.2e9) / $f}]
        }
        set t [expr {$t + 1.0 / $f}]
        incr k
    }
    return [list $vco $ilfd]
}

proc top_test::within {expected actual} {
    if {[catch {llength $actual} count] || $count != [llength $expected]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-3 * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch within top_test::within

test top-lock-strength-1 {a pull of 4 ns a hertz is a strength of 39.8 MHz} -body {
    lassign [top_test::pulled 4e-9 20e6] vco ilfd
    top::lock_strength [top::ilfd_pull $vco $ilfd 10e-9]
} -match within -result 39.789e6

test top-lock-strength-2 {twice the pull is half the strength, and a pull the other way the same} -body {
    lassign [top_test::pulled 8e-9 20e6] vco ilfd
    set double [top::lock_strength [top::ilfd_pull $vco $ilfd 10e-9]]
    lassign [top_test::pulled -8e-9 20e6] vco ilfd
    list $double [top::lock_strength [top::ilfd_pull $vco $ilfd 10e-9]]
} -match within -result {19.894e6 19.894e6}

test top-lock-strength-3 {a vco that does not move fails} -body {
    lassign [top_test::pulled 4e-9 0] vco ilfd
    top::lock_strength [top::ilfd_pull $vco $ilfd 10e-9]
} -returnCodes error -match glob -result {*too little*}

test top-lock-strength-4 {garbled or too few pairs fail} -body {
    list [catch {top::lock_strength {4.8e9 0.1 4.81e9 x 4.82e9 0.3}}] [catch {top::lock_strength {4.8e9 0.1}}]
} -result {1 1}

test top-ilfd-pull-1 {ilfd edges out of order fail} -body {
    top::ilfd_pull {0 1 2 3 4 5 6 7 8 9} {4 2} 0
} -returnCodes error -match glob -result {*not increasing*}

cleanupTests
