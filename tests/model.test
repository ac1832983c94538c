package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval model_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable pi [expr {acos(-1.0)}]
}
lappend auto_path [file join $model_test::root scripts lib]
package require shelq::fit

# numbers equal to a part in 1e6
proc model_test::close_match {expected actual} {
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
customMatch close model_test::close_match

proc model_test::percent_match {expected actual} {
    return [expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.01 * abs($expected)}]
}
customMatch percent model_test::percent_match

# lists equal to 1 % in every element
proc model_test::percent_pair {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![model_test::percent_match $e $a]} {
            return 0
        }
    }
    return 1
}
customMatch percent_pair model_test::percent_pair

# tuning curve

proc model_test::curve_points {voltages} {
    set points {}
    foreach v $voltages {
        set dv [expr {$v - 0.85}]
        lappend points $v [expr {4.8e9 + 120e6 * $dv + 30e6 * $dv * $dv}]
    }
    return $points
}

test model-curve-1 {a quadratic tuning curve is recovered from five points} -body {
    fit::quadratic [model_test::curve_points {0.45 0.65 0.85 1.05 1.25}] 0.85
} -match close -result {4.8e9 120e6 30e6}

test model-curve-2 {points off the centre give the same coefficients about v0} -body {
    fit::quadratic [model_test::curve_points {1.25 0.5 0.7 1.0}] 0.85
} -match close -result {4.8e9 120e6 30e6}

test model-curve-3 {vctrl and gain at a target on the fitted curve} -body {
    set curve [fit::curve_from_points [model_test::curve_points {0.45 0.65 0.85 1.05 1.25}]]
    set v [fit::solve_curve $curve [expr {4.8e9 + 120e6 * 0.2 + 30e6 * 0.04}]]
    list $v [fit::curve_gain $curve $v] [expr {[dict get $curve residual] < 1.0}]
} -match close -result {1.05 132e6 1}

test model-curve-4 {a target beyond the window is refused} -body {
    set curve [fit::curve_from_points [model_test::curve_points {0.45 0.85 1.25}]]
    fit::solve_curve $curve 5.0e9
} -returnCodes error -match glob -result {*outside the band*}

test model-curve-5 {two points cannot fix a quadratic} -body {
    fit::quadratic {0.65 4.7e9 1.05 4.8e9} 0.85
} -returnCodes error -match glob -result {*at least three*}

test model-curve-6 {a garbled point fails} -body {
    fit::quadratic {0.45 4.7e9 0.85 abc 1.25 4.9e9} 0.85
} -returnCodes error -match glob -result {*not a finite number*}

test model-curve-7 {repeated voltages are degenerate} -body {
    fit::quadratic {0.85 4.7e9 0.85 4.7e9 0.85 4.7e9} 0.85
} -returnCodes error -match glob -result {*degenerate*}

# filter from its admittance

proc model_test::admittance {r c1 c2 f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    # series R and C1: 1 / (R - j / (w C1))
    set x [expr {-1.0 / ($w * $c1)}]
    set denominator [expr {$r * $r + $x * $x}]
    return [list [expr {$r / $denominator}] [expr {$w * $c2 - $x / $denominator}]]
}

# two bands whose nearest to 4.78 GHz changes between 0.85 V and the ff preset of 0.893 V
set model_test::bank {
    0 {v0 0.85 f0 5.2e9 kvco 200e6 kvco2 0}
    5 {v0 0.85 f0 4.805e9 kvco 200e6 kvco2 0}
    6 {v0 0.85 f0 4.75e9 kvco 200e6 kvco2 0}
    15 {v0 0.85 f0 4.4e9 kvco 200e6 kvco2 0}
}

test model-band-1 {the band is chosen from the frequencies at the preset} -body {
    list [fit::choose_band $model_test::bank 4.78e9 0.85] [fit::choose_band $model_test::bank 4.78e9 0.893]
} -result {5 6}

test model-band-2 {a garbled preset level fails} -body {
    fit::choose_band $model_test::bank 4.78e9 preset
} -returnCodes error -match glob -result {*preset level*}

test model-filter-1 {R, C1 and C2 are recovered from the admittance at 3 MHz} -body {
    lassign [model_test::admittance 17e3 12e-12 0.8e-12 3e6] re im
    set fit [fit::filter_solve 12.8e-12 $re $im 3e6]
    list [dict get $fit r] [dict get $fit c1] [dict get $fit c2]
} -match close -result {17e3 12e-12 0.8e-12}

test model-filter-2 {a negative conductance fits no filter} -body {
    fit::filter_solve 12.8e-12 -1e-5 1e-4 3e6
} -returnCodes error -match glob -result {*fits no series R*}

test model-filter-3 {a garbled admittance fails} -body {
    fit::filter_solve 12.8e-12 nan 1e-4 3e6
} -returnCodes error -match glob -result {*not a finite number*}

# divider delay

proc model_test::divider_edges {delay} {
    set clock {}
    set output {}
    for {set k 0} {$k < 40} {incr k} {
        set t [expr {1e-9 + $k * 833e-12}]
        lappend clock $t
        if {$k % 8 == 3} {
            lappend output [expr {$t + $delay}]
        }
    }
    return [list $clock $output]
}

test model-divider-1 {delay from the clock edge to each output edge} -body {
    fit::edge_delay {*}[model_test::divider_edges 210e-12]
} -match close -result 210e-12

test model-divider-2 {an output edge before any clock edge does not pair} -body {
    fit::edge_delay {1e-9 2e-9 3e-9} {0.5e-9}
} -returnCodes error -match glob -result {*at least 2*}

test model-divider-3 {garbled edges fail} -body {
    fit::edge_delay {1e-9 x 3e-9} {1.2e-9 3.2e-9}
} -returnCodes error -match glob -result {*not a finite number*}

test model-divider-4 {edges that do not pair at one delay fail} -body {
    fit::edge_delay {1e-9 2e-9 3e-9 4e-9} {1.1e-9 2.6e-9 3.2e-9}
} -returnCodes error -match glob -result {*do not pair*}

test model-divider-5 {the first output edge follows the eighth clock edge} -body {
    set clock {}
    for {set k 0} {$k < 20} {incr k} {
        lappend clock [expr {15.3e-9 + $k * 833e-12}]
    }
    fit::first_count $clock [expr {[lindex $clock 7] + 650e-12}] 650e-12
} -result 8

test model-divider-6 {the first output edge follows the first clock edge} -body {
    fit::first_count {15.3e-9 16.133e-9 16.966e-9} [expr {15.3e-9 + 650e-12}] 650e-12
} -result 1

test model-divider-7 {an output edge before every clock edge fails} -body {
    fit::first_count {15.3e-9 16.133e-9} 14e-9 650e-12
} -returnCodes error -match glob -result {*before any clock edge*}

test model-release-1 {the release is timed from the latest reference falling edge} -body {
    set delay [fit::release_delay {1.0e-9 7.667e-9 14.333e-9} 14.81e-9 150e6]
    format %.0f [expr {$delay * 1e12}]
} -result 477

test model-release-2 {a release with no falling edge before it fails} -body {
    fit::release_delay {15e-9 21.667e-9} 14.81e-9 150e6
} -returnCodes error -match glob -result {*no reference falling edge*}

test model-release-3 {a release past the next rising edge fails} -body {
    fit::release_delay {10e-9} 14e-9 150e6
} -returnCodes error -match glob -result {*past the next rising edge*}

test model-release-4 {a garbled edge fails} -body {
    fit::release_delay {10e-9 x} 14e-9 150e6
} -returnCodes error -match glob -result {*not a finite number*}

# pump fit

test model-pump-1 {linear pump: slope gain and zero net charge at the static offset} -body {
    set slope {icp_eff_a 350e-6 offset_s 6e-12 up_a 262e-6 dn_a 258e-6}
    set params [fit::pump_params $slope 170e-12]
    set at [fit::net_charge $params 170e-12 6e-12]
    set gain [expr {([fit::net_charge $params 170e-12 7e-12] \
        - [fit::net_charge $params 170e-12 5e-12]) / 2e-12}]
    list [expr {abs($at) < 1e-21}] $gain
} -match close -result {1 350e-6}

test model-pump-2 {decaying excess: dc current for wide pulses, slope gain near lock} -body {
    set slope {icp_eff_a 390e-6 offset_s -4e-12 up_a 262e-6 dn_a 258e-6}
    set params [fit::pump_params $slope 170e-12 100e-12]
    set at [fit::net_charge $params 170e-12 -4e-12]
    set near [expr {([fit::net_charge $params 170e-12 -3e-12] \
        - [fit::net_charge $params 170e-12 -5e-12]) / 2e-12}]
    set wide [expr {([fit::net_charge $params 170e-12 2.001e-9] \
        - [fit::net_charge $params 170e-12 1.999e-9]) / 2e-12}]
    list [expr {abs($at) < 1e-21}] [format %.5g $near] [expr {abs($wide / [dict get $params icp_up] - 1) < 1e-6}] \
        [expr {([dict get $params icp_up] + [dict get $params icp_dn]) / 2}]
} -match close -result {1 3.9e-4 1 260e-6}

test model-pump-3 {a slope without its offset fails} -body {
    fit::pump_params {icp_eff_a 350e-6 up_a 262e-6 dn_a 258e-6} 170e-12
} -returnCodes error -match glob -result {*lacks offset_s*}

test model-pump-4 {an offset beyond the overlap fails} -body {
    fit::pump_params {icp_eff_a 350e-6 offset_s -200e-12 up_a 262e-6 dn_a 258e-6} 170e-12
} -returnCodes error -match glob -result {*exceeds the reset overlap*}

# a pump slope record whose wide secant comes from a decaying excess of known tau
proc model_test::slope_record {tau} {
    set slope {icp_eff_a 350e-6 offset_s 5.5e-12 up_a 261e-6 dn_a 260e-6}
    set params [fit::pump_params $slope 171e-12 $tau]
    set left [expr {5.5e-12 - 50e-12}]
    set right [expr {5.5e-12 + 50e-12}]
    set wide [expr {([fit::net_charge $params 171e-12 $right] - [fit::net_charge $params 171e-12 $left]) / 100e-12}]
    return [dict merge $slope [dict create wide_a $wide offsets [list 0 1e-12 $left $right] charges {0 0 0 0}]]
}

test model-pump-5 {the decay time is recovered from the wide secant} -body {
    fit::pump_tau [model_test::slope_record 60e-12] 171e-12
} -match percent -result 60e-12

test model-pump-6 {a wide secant equal to the slope gain means no decay} -body {
    fit::pump_tau [dict merge [model_test::slope_record 60e-12] {wide_a 350e-6}] 171e-12
} -result 0.0

test model-pump-7 {a wide secant below the dc current fits no decaying excess} -body {
    fit::pump_tau [dict merge [model_test::slope_record 60e-12] {wide_a 200e-6}] 171e-12
} -result 0.0

test model-pump-8 {wide offsets out of order fail} -body {
    fit::pump_tau [dict merge [model_test::slope_record 60e-12] {offsets {0 1e-12 55e-12 -45e-12}}] 171e-12
} -returnCodes error -match glob -result {*not in order*}

# loaded pump line

# two blocks of eight cycles whose charge settles onto a line of 150 uA through 29 ps
proc model_test::blocks {first second {slope 150e-6} {offset 29e-12}} {
    set offsets {}
    set charges {}
    foreach lag [list $first $second] {
        for {set k 0} {$k < 8} {incr k} {
            lappend offsets $lag
            lappend charges [expr {$slope * ($lag - $offset) + 1e-15 * exp(-$k)}]
        }
    }
    return [list $offsets $charges]
}

test model-loaded-1 {slope gain and static offset from the last cycle of each block} -body {
    lassign [model_test::blocks 20e-12 40e-12] offsets charges
    set line [fit::block_line $offsets $charges 8]
    list [dict get $line icp_eff_a] [dict get $line offset_s]
} -match percent_pair -result {150e-6 29e-12}

test model-loaded-2 {the same line with the blocks in the other order} -body {
    lassign [model_test::blocks 40e-12 20e-12] offsets charges
    set line [fit::block_line $offsets $charges 8]
    list [dict get $line icp_eff_a] [dict get $line offset_s]
} -match percent_pair -result {150e-6 29e-12}

test model-loaded-3 {a leading offset keeps its sign} -body {
    lassign [model_test::blocks -30e-12 -10e-12 300e-6 -17e-12] offsets charges
    set line [fit::block_line $offsets $charges 8]
    list [dict get $line icp_eff_a] [dict get $line offset_s]
} -match percent_pair -result {300e-6 -17e-12}

test model-loaded-4 {charge that falls as the feedback lags more fails} -body {
    lassign [model_test::blocks 20e-12 40e-12 -150e-6] offsets charges
    fit::block_line $offsets $charges 8
} -returnCodes error -match glob -result {*wrong sign or swapped inputs*}

test model-loaded-5 {a block whose charge still moves fails} -body {
    lassign [model_test::blocks 20e-12 40e-12] offsets charges
    lset charges 7 [expr {[lindex $charges 7] + 1e-15}]
    fit::block_line $offsets $charges 8
} -returnCodes error -match glob -result {*still moves*}

test model-loaded-6 {a lag that moves within a block fails} -body {
    lassign [model_test::blocks 20e-12 40e-12] offsets charges
    lset offsets 3 25e-12
    fit::block_line $offsets $charges 8
} -returnCodes error -match glob -result {*lag moves*}

test model-loaded-7 {a garbled charge fails} -body {
    lassign [model_test::blocks 20e-12 40e-12] offsets charges
    lset charges 10 1.2x-15
    fit::block_line $offsets $charges 8
} -returnCodes error -match glob -result {*not a finite number*}

test model-loaded-8 {a short record fails} -body {
    lassign [model_test::blocks 20e-12 40e-12] offsets charges
    fit::block_line [lrange $offsets 0 end-1] [lrange $charges 0 end-1] 8
} -returnCodes error -match glob -result {*need 16 offsets*}

# loop figures of a second-order loop

# with C2 negligible and no sampling delay, G = K (1 + s R C1) / (s^2 C1)
proc model_test::second_order {} {
    variable pi
    set icp 300e-6
    set kvco 120e6
    set r 17e3
    set c1 12e-12
    set a [expr {$icp * $kvco / 32 / $c1}]
    set b [expr {$r * $c1}]
    set x [expr {($a * $a * $b * $b + sqrt(pow($a * $b, 4) + 4 * $a * $a)) / 2}]
    set crossover [expr {sqrt($x)}]
    set wn [expr {sqrt($a)}]
    set zeta [expr {$b * $wn / 2}]
    set k [expr {1 + 2 * $zeta * $zeta}]
    set bandwidth [expr {$wn * sqrt($k + sqrt($k * $k + 1))}]
    set params [dict create icp $icp kvco $kvco r $r c1 $c1 c2 1e-20 sampling_delay 0.0]
    return [list $params [expr {$crossover / 2 / $pi / 1e6}] [expr {atan($crossover * $b) * 180 / $pi}] \
        [expr {$bandwidth / 2 / $pi / 1e6}]]
}

test model-loop-1 {crossover, margin and bandwidth of a known second-order loop} -body {
    lassign [model_test::second_order] params crossover margin bandwidth
    set figures [model::loop_figures $params]
    list [expr {abs([dict get $figures crossover_mhz] / $crossover - 1) < 1e-4}] \
        [expr {abs([dict get $figures phase_margin_deg] - $margin) < 0.01}] \
        [expr {abs([dict get $figures bandwidth_mhz] / $bandwidth - 1) < 1e-4}]
} -result {1 1 1}

test model-loop-2 {the slope gain, not the dc current, sets the loop} -body {
    lassign [model_test::second_order] params
    set dc [model::loop_figures $params]
    set fast [model::loop_figures [dict merge $params {icp_slope 600e-6}]]
    expr {[dict get $fast crossover_mhz] / [dict get $dc crossover_mhz] > 1.6}
} -result 1

test model-loop-3 {the vco gain is taken at the operating point on the curve} -body {
    lassign [model_test::second_order] params
    set flat [model::loop_figures [dict merge $params {kvco 60e6 kvco2 0 v0 0.85 vpreset 1.15}]]
    set curved [model::loop_figures [dict merge $params {kvco 24e6 kvco2 60e6 v0 0.85 vpreset 1.15}]]
    expr {abs([dict get $flat bandwidth_mhz] - [dict get $curved bandwidth_mhz]) < 1e-6}
} -result 1

# worst over the two reference ends

test model-worst-1 {lowest and highest bandwidth and lowest margin, one order} -body {
    set worst [fit::worst_ends {{bandwidth_mhz 2.5 phase_margin_deg 61} {bandwidth_mhz 3.4 phase_margin_deg 52}}]
    dict values $worst
} -match close -result {2.5 3.4 52}

test model-worst-2 {the same, the other order} -body {
    set worst [fit::worst_ends {{bandwidth_mhz 3.4 phase_margin_deg 52} {bandwidth_mhz 2.5 phase_margin_deg 61}}]
    dict values $worst
} -match close -result {2.5 3.4 52}

test model-worst-3 {loop figures without a margin fail} -body {
    fit::worst_ends {{bandwidth_mhz 3.4}}
} -returnCodes error -match glob -result {*lack phase_margin_deg*}

# step response and relock time

# phase error of a second-order loop after a 1 ns step, at each reference edge
proc model_test::step_response {count {scale 1.0}} {
    set wn [expr {2 * acos(-1.0) * 1.5e6}]
    set zeta 0.7
    set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
    set reference {}
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k / 150e6}]
        lappend reference $t
        lappend errors [expr {$scale * 1e-9 * exp(-$zeta * $wn * $t) \
            * (cos($wd * $t) - $zeta / sqrt(1 - $zeta * $zeta) * sin($wd * $t))}]
    }
    return [list $reference $errors]
}

test model-step-1 {mismatch of a response against itself scaled by 1.2 is 20 % of the step} -body {
    lassign [model_test::step_response 200] reference errors
    lassign [model_test::step_response 200 1.2] reference scaled
    list [model::step_mismatch $errors $scaled 1e-9] [model::step_mismatch $scaled $errors 1e-9]
} -match close -result {20.0 20.0}

test model-step-2 {with no step given, the first transistor error is the step} -body {
    lassign [model_test::step_response 200] reference errors
    lassign [model_test::step_response 200 0.5] reference half
    model::step_mismatch $half $errors
} -match close -result 50.0

test model-step-3 {no common cycles fail} -body {
    model::step_mismatch {} {1e-9 0.5e-9}
} -returnCodes error -match glob -result {*no common reference cycles*}

test model-relock-1 {settling time of a known exponential decay} -body {
    set reference {}
    set errors {}
    for {set k 0} {$k < 400} {incr k} {
        set t [expr {$k / 150e6}]
        lappend reference $t
        lappend errors [expr {-400e-12 * exp(-$t / 100e-9)}]
    }
    # 400 ps falls to 50 ps at 100 ns times ln 8, and the next reference edge counts
    set expected [expr {ceil(100e-9 * log(8.0) * 150e6) / 150e6}]
    expr {abs([model::settle_time $reference $errors 50e-12] - $expected) < 1e-15}
} -result 1

test model-relock-2 {a ringing error settles after its last excursion beyond the tolerance} -body {
    lassign [model_test::step_response 400] reference errors
    set settled [model::settle_time $reference $errors 50e-12]
    set index [lsearch -exact $reference $settled]
    list [expr {abs([lindex $errors $index-1]) > 50e-12}] \
        [llength [lmap e [lrange $errors $index end] {if {abs($e) <= 50e-12} continue; set e}]]
} -result {1 0}

test model-relock-3 {a run that ends before it settles fails} -body {
    lassign [model_test::step_response 40] reference errors
    model::settle_time $reference $errors 50e-12
} -returnCodes error -match glob -result {*for only*}

test model-relock-4 {garbled errors fail} -body {
    model::settle_time {0 1e-9 2e-9} {1e-9 x 0} 50e-12
} -returnCodes error -match glob -result {*not a finite number*}

# fitted values file

test model-file-1 {a written file reads back with every key} -setup {
    set path [makeFile {} model_fit_roundtrip.tcl]
} -body {
    set values [dict create corner tt vdd 1.8 vco_band_hz [lrepeat 16 4.8e9] kvco_hz_v [lrepeat 16 1.2e8] \
        kvco2_hz_v2 [lrepeat 16 1e7] ilfd_code_hz [lrepeat 8 1.2e9] ilfd_target_hz 1.2e9 ilfd_lock_hz 4e7 \
        icp_code_a {2e-4 2.6e-4 3.2e-4 3.9e-4} r_ohm 17e3 c1_f 12e-12 c2_f 0.8e-12 vpreset_v 0.85 \
        pfd_reset_s 170e-12 pfd_delay_s 160e-12 div_delay_s 650e-12 wake_s 50e-9 droop_v 0.02]
    fit::write_values $path $values
    set back [fit::read_values $path]
    list [dict get $back corner] [llength [dict get $back vco_band_hz]] [expr {[dict get $back r_ohm] == 17e3}]
} -cleanup {
    removeFile model_fit_roundtrip.tcl
} -result {tt 16 1}

test model-file-2 {a file without a key fails} -body {
    fit::read_values [file join $model_test::cases model_fit_missing.tcl]
} -returnCodes error -match glob -result {*has no droop_v*}

test model-file-3 {a garbled value fails} -body {
    fit::read_values [file join $model_test::cases model_fit_garbled.tcl]
} -returnCodes error -match glob -result {*kvco_hz_v* 15 values, not 16*}

test model-file-4 {a missing file fails} -body {
    fit::read_values [file join $model_test::cases model_fit_none.tcl]
} -returnCodes error -match glob -result {*no fitted values file*}

test model-file-5 {writing without every key fails} -setup {
    set path [makeFile {} model_fit_partial.tcl]
} -body {
    fit::write_values $path {corner tt vdd 1.8}
} -cleanup {
    removeFile model_fit_partial.tcl
} -returnCodes error -match glob -result {*no value for vco_band_hz*}

test model-file-6 {a whole file reads back, past a comment and a blank line} -body {
    set values [fit::read_values [file join $model_test::cases model_fit_whole.tcl]]
    list [dict get $values corner] [llength [dict get $values vco_band_hz]] [lindex [dict get $values ilfd_code_hz] 7] \
        [dict get $values r_ohm] [dict get $values droop_v]
} -result {ff 16 1.15e9 15000 4e-6}

# the logic's wake count

test model-wake-1 {the reset value of the wake count is read from the logic} -setup {
    set path [makeFile "always_ff @(posedge clk) begin\n    if (!rst_n) begin\n        wake_cycles <= 8'd96;\n    end else if (we) wake_cycles <= wdata;\nend\n" wake_ctrl.sv]
} -body {
    fit::wake_cycles $path
} -cleanup {
    removeFile wake_ctrl.sv
} -result 96

test model-wake-2 {logic without a reset value of the wake count fails} -setup {
    set path [makeFile "logic \[7:0\] wake_cycles;\n" wake_none.sv]
} -body {
    fit::wake_cycles $path
} -cleanup {
    removeFile wake_none.sv
} -returnCodes error -match glob -result {*0 reset values*}

# pump wake in the loop deck

proc model_test::deck_lines {params pattern} {
    set dir [file join [tcltest::temporaryDirectory] wake_deck]
    try {
        set in [open [model::loop_deck $params $dir]]
        set text [read $in]
        close $in
    } finally {
        file delete -force $dir
    }
    return [regexp -all -inline -line $pattern $text]
}

set model_test::wake {up {0 0 3.3e-7 0.02 3.5e-7 1.0} dn {0 0 3.1e-7 0.2 3.5e-7 1.0}}

test model-wake-1 {with a wake the pump currents carry its gains and cp_en rises at the enable} -body {
    model_test::deck_lines [dict create icp_up 2e-4 icp_dn 1.9e-4 pump_enable 4.5e-9 \
        pump_wake_up [dict get $model_test::wake up] pump_wake_dn [dict get $model_test::wake dn]] \
        {^(?:b|g)(?:up|dn) .*$|^vcp_en .*$|^b(?:up|dn)_gain .*$}
} -result {{bup 0 vctrl i = 2e-4 * v(up_a) * v(up_gain)} {bdn vctrl 0 i = 1.9e-4 * v(dn_a) * v(dn_gain)} {vcp_en cp_en 0 pwl(0 0 4.5e-09 0 4.52e-09 1)} {bup_gain up_gain 0 v=pwl(v(age), 0.0, 0, 0.33, 0.02, 0.35, 1.0, 1000, 1.0)} {bdn_gain dn_gain 0 v=pwl(v(age), 0.0, 0, 0.31, 0.2, 0.35, 1.0, 1000, 1.0)}}

test model-wake-2 {without a wake the deck keeps its linear pump and has no cp_en} -body {
    model_test::deck_lines [dict create icp_up 2e-4 icp_dn 1.9e-4 pump_enable 4.5e-9] \
        {^(?:b|g)(?:up|dn) .*$|^vcp_en .*$|^b(?:up|dn)_gain .*$}
} -result {{gup 0 vctrl up_a 0 2e-4} {gdn vctrl 0 dn_a 0 1.9e-4}}

test model-wake-3 {the excess pump also carries the gains} -body {
    model_test::deck_lines [dict create icp_up 2e-4 icp_dn 2e-4 pump_excess 0.5 pump_tau 1e-9 pump_enable 0 \
        pump_wake_up [dict get $model_test::wake up] pump_wake_dn [dict get $model_test::wake dn]] \
        {^b(?:up|dn) .*$|^vcp_en .*$}
} -result {{bup 0 vctrl i = 2e-4 * v(up_a) * (1 + 0.5 * max(v(up_a) - v(up_lag), 0)) * v(up_gain)} {bdn vctrl 0 i = 2e-4 * v(dn_a) * (1 + 0.5 * max(v(dn_a) - v(dn_lag), 0)) * v(dn_gain)} {vcp_en cp_en 0 pwl(0 0 2e-11 1)}}

test model-wake-4 {a pump enabled before the deck starts fails} -body {
    model_test::deck_lines [dict create pump_enable -1e-9 \
        pump_wake_up [dict get $model_test::wake up] pump_wake_dn [dict get $model_test::wake dn]] {^vcp_en .*$}
} -returnCodes error -result {model: the pump is enabled 1e-09 s before the deck starts}

test model-wake-5 {a garbled wake fails} -body {
    model_test::deck_lines [dict create pump_wake_up {0 0 3.5e-7 x} pump_wake_dn [dict get $model_test::wake dn]] {^vcp_en .*$}
} -returnCodes error -match glob -result {*up wake gain is not a finite number*}

# wake sequence of the logic

test model-wake-edges-1 {the edge counts of the wake run} -body {
    model::parse_wake_edges "VCD info\nwake_edges wake_cycles 48 standby 2 release 52 pump 51\n\$finish called"
} -result {wake_cycles 48 standby 2 release 52 pump 51}

test model-wake-edges-2 {a run without its line, with two lines or with a garbled line fails} -body {
    set results {}
    foreach text [list "\$finish called" \
            "wake_edges wake_cycles 48 standby 2 release 52 pump 52\nwake_edges wake_cycles 48 standby 2 release 52 pump 52" \
            "wake_edges wake_cycles 48 standby 2 release 5x pump 52" "wake_edges error: no lock before standby"] {
        lappend results [catch {model::parse_wake_edges $text} message] $message
    }
    set results
} -match glob -result {1 {*0 wake_edges lines*} 1 {*2 wake_edges lines*} 1 {*unparsed*} 1 {*unparsed*no lock before standby}}

test model-wake-edges-3 {a control that never changed fails} -body {
    model::parse_wake_edges "wake_edges wake_cycles 48 standby 2 release -1 pump 52"
} -returnCodes error -result {model: release never changed after the wake write}

test model-wake-edges-4 {the logic releases the dividers and enables the pump together, 52 edges after the wake write} -body {
    model::wake_edges [file join [tcltest::temporaryDirectory] wake_sequence]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] wake_sequence]
} -result {wake_cycles 48 standby 2 release 52 pump 52}
