package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval noise_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $noise_test::root scripts lib]
package require shelq::noise
package require json

proc noise_test::percent_match {expected actual} {
    return [expr {[string is double -strict $actual]
            && abs($actual - $expected) <= 0.01 * abs($expected)}]
}
customMatch percent noise_test::percent_match

# a case copied where the script may write its table beside it
proc noise_test::budget_case {name} {
    variable cases
    set path [file join [tcltest::makeDirectory noise_cases] $name]
    file copy -force [file join $cases $name] $path
    return [noise::run_budget $path]
}

proc noise_test::raw {name} {
    variable cases
    return [noise::read_raw [file join $cases $name.raw]]
}

# budget script

test budget_script-1.1 {the budget script's own tests pass} -body {
    set script [file join $noise_test::root tests test_noise_budget.py]
    list [catch {exec python3 $script 2>@1} output] [regexp {OK\s*$} $output]
} -result {0 1}

test budget_script-1.2 {the script's loop bandwidth is the Tcl model's} -body {
    lassign [noise_test::budget_case noise_pump_loop.json] figures
    set tcl [dict get [model::loop_figures [dict create sampling_delay [expr {0.5 / 150e6}]]] bandwidth_mhz]
    expr {abs([dict get $figures loop_bandwidth_mhz] / $tcl - 1) < 0.01}
} -cleanup {
    tcltest::removeDirectory noise_cases
} -result 1

test budget_script-1.3 {figures come back from a known case} -body {
    lassign [noise_test::budget_case noise_reference_ideal.json] figures
    dict get $figures reference_fs
} -cleanup {
    tcltest::removeDirectory noise_cases
} -match percent -result 47.21

test budget_script-1.4 {a garbled input fails} -body {
    noise_test::budget_case noise_garbled.json
} -cleanup {
    tcltest::removeDirectory noise_cases
} -returnCodes error -match glob -result {noise: the budget script failed*}

test budget_script-1.5 {a missing input fails} -body {
    noise::run_budget [file join $noise_test::cases noise_no_such_file.json]
} -returnCodes error -match glob -result {noise: the budget script failed*}

# the budget's input from stand-in measurements: pump, bias and filter currents (flat unless
# given), an oscillator whose crossings the kicks do not move, and one edge jitter for each path
proc noise_test::input_path {reset {frequency {1e3 1e10}} {pump {1e-20 1e-20}}} {
    set period [expr {1.0 / 4.8e9}]
    set crossings {}
    for {set j 0} {$j < 240} {incr j} {
        lappend crossings [expr {$j * $period}]
    }
    set times {}
    set charges {}
    for {set k 0} {$k < 32} {incr k} {
        lappend times [expr {(20.3 + $k * 6.618034) * $period}]
        lappend charges [expr {$k % 2 ? -2e-15 : 2e-15}]
    }
    set points {}
    foreach phase {0.0 0.25 0.5 0.75} {
        lappend points [list $phase {1e3 1e9 1e10} {1e-22 1e-22 1e-22}]
    }
    set flat [lrepeat [llength $frequency] 1e-24]
    set pump [dict create frequency $frequency pump $pump bias $flat filter $flat]
    set isf [dict create crossings $crossings kick_time $times kick_charge $charges]
    set params [dict create band 8 vctrl 0.85 icp_code 1 ilfd_code 4 pfd_reset $reset fref 150e6]
    set path [file join [tcltest::makeDirectory noise_inputs] input_[expr {round($reset * 1e12)}].json]
    set out [open $path w]
    puts -nonewline $out [noise::input_text $params $pump $isf [dict create points $points] 1e-23 \
        [dict create stages {tspc 1e-12}] [dict create stages {driver 1e-13}] "stand-in measurements"]
    close $out
    return $path
}

proc noise_test::input {args} {
    return [lindex [noise::run_budget [noise_test::input_path {*}$args]] 0]
}

# one source of the input as a dict
proc noise_test::source {path name} {
    set in [open $path]
    set data [json::json2dict [read $in]]
    close $in
    foreach source [dict get $data sources] {
        if {[dict get $source name] eq $name} {
            return $source
        }
    }
    error "no source $name"
}

test input_text-1.1 {a flat pump takes the reset overlap's share, the filter does not} -body {
    set short [noise_test::input 200e-12]
    set long [noise_test::input 400e-12]
    list [format %.3f [expr {double([dict get $long pump_fs]) / [dict get $short pump_fs]}]] \
        [format %.3f [expr {double([dict get $long filter_fs]) / [dict get $short filter_fs]}]] \
        [expr {[dict get $short vco_fs] < 1}]
} -cleanup {
    tcltest::removeDirectory noise_inputs
} -result {1.414 1.000 1}

test input_text-1.2 {a pump of pure excess over a floor takes the share squared} -body {
    set frequency {1e3 1e8 1.4e8 1e10}
    set density {1e-15 1e-20 1e-30 1e-30}
    set short [noise_test::input 200e-12 $frequency $density]
    set long [noise_test::input 400e-12 $frequency $density]
    expr {double([dict get $long pump_fs]) / [dict get $short pump_fs]}
} -cleanup {
    tcltest::removeDirectory noise_inputs
} -match percent -result 2.0

test input_text-1.3 {white level and excess of a mixed pump, with the share and the notes} -body {
    set path [noise_test::input_path 350e-12 {1e3 1e6 1.5e8 1e10} {1e-18 1e-21 1e-23 1e-23}]
    set pump [noise_test::source $path pump]
    set excess [dict get $pump excess_a2]
    lassign [dict get $excess value] low middle high
    list [format %.4f [dict get $pump overlap_share]] [format %.4g [dict get $pump white_a2]] \
        [lmap value [dict get $excess f] {format %.4g $value}] [format %.5g $low] [format %.5g $middle] [expr {$high < 1e-35}] \
        [string match *share* [dict get $pump white_note]] [string match "*share squared*" [dict get $pump excess_note]] \
        [dict exists $pump current_a2]
} -cleanup {
    tcltest::removeDirectory noise_inputs
} -result {0.0525 1e-23 {1000 1e+06 1.5e+08} 9.9999e-19 9.9e-22 1 1 1 0}

test input_text-1.4 {the bias is split like the pump} -body {
    set pump [noise_test::source [noise_test::input_path 350e-12] bias]
    list [format %.4g [dict get $pump white_a2]] [lsort -unique [dict get $pump excess_a2 value]]
} -cleanup {
    tcltest::removeDirectory noise_inputs
} -result {1e-24 1e-40}

test input_text-1.5 {a pump table short of the overlap's first null fails} -body {
    noise_test::input 200e-12 {1e3 1e9} {1e-20 1e-20}
} -cleanup {
    tcltest::removeDirectory noise_inputs
} -returnCodes error -match glob -result {*short of the overlap's first null*}

test input_text-1.6 {an overlap longer than the reference period fails} -body {
    noise_test::input 10e-9
} -cleanup {
    tcltest::removeDirectory noise_inputs
} -returnCodes error -match glob -result {*no share of the reference period}

# rawfile and device groups

test read_raw-1.1 {vectors of a small rawfile} -body {
    set raw [noise_test::raw noise_small]
    list [llength [dict get $raw names]] [dict get $raw frequency] [dict get $raw onoise_rc_up]
} -result {9 {1000.0 10000.0} {5e-14 1e-13}}

test read_raw-1.2 {a cell that is not a number fails} -body {
    noise_test::raw noise_garbled
} -returnCodes error -match glob -result {*is not a number*}

test read_raw-1.3 {a rawfile cut short fails} -body {
    noise_test::raw noise_short
} -returnCodes error -match glob -result {*not 2 points*}

test read_raw-1.4 {a missing rawfile fails} -body {
    noise_test::raw noise_no_such_file
} -returnCodes error -match glob -result {noise: no rawfile*}

test device_groups-1.1 {device totals by instance, parts left out} -body {
    set groups [noise::device_groups [noise_test::raw noise_small]]
    lsort -stride 2 $groups
} -result {bench {5e-14 1e-13} xcp {3e-12 2e-12} xlpf {5e-13 1e-12}}

test device_groups-1.2 {groups that miss the total fail} -body {
    noise::device_groups [noise_test::raw noise_unbalanced]
} -returnCodes error -match glob -result {*add up to*}

test input_referred-1.1 {densities divided by the total's gain} -body {
    set raw [noise_test::raw noise_small]
    set groups [noise::input_referred $raw [noise::device_groups $raw]]
    dict get $groups xcp
} -match glob -result {8.45070422535*e-21 1.29032258064*e-20}

# edges

test edge_jitter-1.1 {1 mV rms over 1 V/ns is 1 ps} -body {
    noise::edge_jitter 1e-6 1e9
} -match percent -result 1e-12

test edge_jitter-1.2 {a slope of zero fails} -body {
    noise::edge_jitter 1e-6 0
} -returnCodes error -match glob -result {*positive slope*}

test slowest_edge-1.1 {a slow fall is chosen over a fast rise} -body {
    set times {0 1e-10 2e-10 3e-10 4e-10 5e-10 6e-10 7e-10 8e-10 9e-10 1e-9 1.1e-9 1.2e-9}
    set values {0 1.8 1.8 1.35 0.9 0.45 0 1.8 1.8 1.35 0.9 0.45 0}
    lassign [noise::slowest_edge [dict create time $times v(q) $values] v(q) 0.9 ] at slope
    list [format %.3g $at] [format %.3g $slope]
} -result {1e-09 4.5e+09}

test slowest_edge-1.2 {a slow rise is chosen over a fast fall} -body {
    set times {0 1e-10 2e-10 3e-10 4e-10 5e-10 6e-10 7e-10 8e-10 9e-10 1e-9 1.1e-9 1.2e-9}
    set values {1.8 0 0 0.45 0.9 1.35 1.8 0 0 0.45 0.9 1.35 1.8}
    lassign [noise::slowest_edge [dict create time $times v(q) $values] v(q) 0.9 ] at slope
    list [format %.3g $at] [format %.3g $slope]
} -result {1e-09 4.5e+09}

test root_sum_square-1.1 {unequal stages in both orders} -body {
    list [noise::root_sum_square {3e-15 4e-15 12e-15}] [noise::root_sum_square {12e-15 4e-15 3e-15}]
} -result {1.3e-14 1.3e-14}

# tables

test reference_table-1.1 {the architecture's reference at 10 kHz and on its floor} -body {
    lassign [noise::reference_table] frequency level
    list [lindex $frequency 4] [format %.2f [lindex $level 4]] [format %.2f [lindex $level end]]
} -result {10000.0 -130.00 -150.00}

test interpolate-1.1 {log-log interpolation of a 1/f table} -body {
    noise::interpolate {1e3 1e5} {1e-18 1e-20} 1e4
} -match percent -result 1e-19

test interpolate-1.2 {outside the table fails} -body {
    noise::interpolate {1e3 1e5} {1e-18 1e-20} 1e6
} -returnCodes error -match glob -result {*outside the table*}

test split_flicker-1.1 {white level at the carrier, excess below it} -body {
    lassign [noise::split_flicker {1e3 1e6 1e9 1e10} {1.001e-20 2e-23 1e-23 1e-23} 5e9] white frequency excess
    list [format %.3g $white] $frequency [format %.3g [lindex $excess 0]] [format %.3g [lindex $excess 1]] \
        [expr {[lindex $excess 2] > 0 && [lindex $excess 2] < 1e-35}]
} -result {1e-23 {1e3 1e6 1e9} 1e-20 1e-23 1}

test fold_level-1.1 {a flat density folds at its own level} -body {
    noise::fold_level {1e3 1e10} {3e-22 3e-22} 150e6 0.0525
} -match percent -result 3e-22

# at a share of one half only the odd harmonics pass, weighted 1 / m^2: (4 + 2 / 9) / (1 + 1 / 9)
test fold_level-1.2 {harmonics weighted by the overlap's sinc squared} -body {
    noise::fold_level {1e8 2e8 3e8 4e8} {4e-22 1e-22 2e-22 1e-22} 1e8 0.5
} -match percent -result 3.8e-22

test fold_level-1.3 {a table that ends before the first null fails} -body {
    noise::fold_level {1e3 1e9} {3e-22 3e-22} 150e6 0.0525
} -returnCodes error -match glob -result {*short of the overlap's first null at 2.857e+09 Hz}

test split_overlap-1.1 {a pure excess over a floor, kept up to the reference} -body {
    lassign [noise::split_overlap {1e3 1e6 1.5e8 1e10} {1e-18 1e-21 1e-23 1e-23} 150e6 0.0525] white frequency excess
    lassign $excess low middle high
    list [format %.4g $white] $frequency [format %.5g $low] [format %.5g $middle] [expr {$high < 1e-35}]
} -result {1e-23 {1e3 1e6 1.5e8} 9.9999e-19 9.9e-22 1}

test split_overlap-1.2 {a flat density is all white} -body {
    lassign [noise::split_overlap {1e3 1e7 1e10} {2e-22 2e-22 2e-22} 150e6 0.0525] white frequency excess
    list [format %.4g $white] $frequency [expr {[tcl::mathfunc::max {*}$excess] < 1e-35}]
} -result {2e-22 {1e3 1e7 150e6} 1}

test json_number-1.1 {a value that is not a number fails} -body {
    noise::json_numbers {1.0 nan}
} -returnCodes error -match glob -result {*not a finite number*}

test settings-1.1 {a fit without vctrl fails} -body {
    noise::settings [dict create band 8]
} -returnCodes error -result {noise: the parameters carry no vctrl}

cleanupTests
