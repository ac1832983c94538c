package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval vco_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path [file join $vco_test::root scripts lib]
package require shelq::vco

proc vco_test::near {expected actual {tolerance 1e-6}} {
    return [expr {[string is double -strict $actual]
            && abs($actual - $expected) <= $tolerance * abs($expected)}]
}
customMatch near vco_test::near

# a differential sine and two bank nodes, sampled 100 times a cycle
proc vco_test::tank {freq cycles nodes} {
    set pi [expr {acos(-1.0)}]
    set count [expr {$cycles * 100}]
    set data [dict create time {} vdiff {}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k / (100.0 * $freq)}]
        dict lappend data time $time
        dict lappend data vdiff [expr {sin(2 * $pi * $freq * $time + 0.3)}]
        foreach {node centre swing} $nodes {
            dict lappend data v(xvco.$node) [expr {$centre + $swing * sin(2 * $pi * $freq * $time)}]
        }
    }
    return $data
}

test vco-bits-1 {band 5 sets bits 0 and 2} -body {
    vco::bits 5
} -result "alterparam bit0 = 1\nalterparam bit1 = 0\nalterparam bit2 = 1\nalterparam bit3 = 0"

test vco-bits-2 {band 10 sets bits 1 and 3} -body {
    vco::bits 10
} -result "alterparam bit0 = 0\nalterparam bit1 = 1\nalterparam bit2 = 0\nalterparam bit3 = 1"

test vco-bits-3 {a band outside the bank fails} -body {
    vco::bits 16
} -returnCodes error -match glob -result "*0 to 15*"

test vco-bits-4 {a garbled band fails} -body {
    vco::bits 3x
} -returnCodes error -match glob -result "*0 to 15*"

test vco-run-1 {temperature follows reset, because reset reloads the header} -body {
    set text [vco::run 3 0.85 /tmp/out.txt vdiff -40]
    expr {[string first reset $text] < [string first "option temp=-40" $text]
        && [string first "option temp=-40" $text] < [string first tran $text]}
} -result 1

test vco-run-2 {no temperature line at the corner's own temperature} -body {
    string match "*option temp*" [vco::run 3 0.85 /tmp/out.txt vdiff]
} -result 0

test vco-windows-1 {windows follow the start-up, one ramp and re-settling apart} -body {
    lmap span [vco::windows 3] {lmap time $span {format %.2f [expr {$time * 1e9}]}}
} -result {{2.50 3.30} {3.70 4.50} {4.90 5.70}}

test vco-windows-2 {more levels than a run holds fail} -body {
    vco::windows 5
} -returnCodes error -match glob -result {*1 to 4 vctrl levels*}

test vco-windows-3 {a garbled count fails} -body {
    vco::windows 2x
} -returnCodes error -match glob -result {*1 to 4 vctrl levels*}

test vco-staircase-1 {each level holds to the end of its window, then ramps to the next} -body {
    string map {e-09 n} [vco::staircase]
} -result {0 {vctrl_1} 3.3000n {vctrl_1} 3.4000n {vctrl_2} 4.5000n {vctrl_2} 4.6000n {vctrl_3} 5.7000n {vctrl_3} 5.8000n {vctrl_4} 6.9000n {vctrl_4}}

test vco-run-3 {levels past the last hold the last, and the run stops after its window} -body {
    set text [vco::run 3 {0.85 0.45 1.25} /tmp/out.txt vdiff]
    list [regexp -all {alterparam vctrl_4 = 1.25} $text] [regexp {tran \S+ 5.7000e-09 2.5e-0?9 } $text]
} -result {1 1}

test vco-run-4 {a garbled level fails} -body {
    vco::run 3 {0.85 x} /tmp/out.txt vdiff
} -returnCodes error -match glob -result {*not a finite number*}

test vco-levels-1 {one frequency for each window of a staircase} -body {
    set pi [expr {acos(-1.0)}]
    set data [dict create time {} vdiff {}]
    set phase 0.0
    for {set k 0} {$k <= 7000} {incr k} {
        set time [expr {$k * 1e-12}]
        set freq [expr {$time < 3.35e-9 ? 4.8e9 : ($time < 4.55e-9 ? 4.6e9 : 5.0e9)}]
        set phase [expr {$phase + 2 * $pi * $freq * 1e-12}]
        dict lappend data time $time
        dict lappend data vdiff [expr {sin($phase)}]
    }
    lmap value [vco::level_frequencies $data 3 test] {format %.3f [expr {$value / 1e9}]}
} -result {4.800 4.600 5.000}

test vco-levels-2 {a record that ends before the last window fails} -body {
    vco::level_frequencies [vco_test::tank 4.8e9 12 {}] 1 test
} -returnCodes error -match glob -result {*no window*}

test vco-circuit-1 {buffers drive their next stages} -body {
    set text [vco::circuit]
    list [regexp {\nxcml vdd 0 standby ibn_cml div_p div_n } $text] \
        [regexp {\nxilfd vdd 0 standby ibp_ilfd vinj c0 c1 c2 inj } $text] \
        [regexp {\ncdiv_p } $text]
} -result {1 1 0}

test vco-frequency-1 {known tank frequency} -body {
    vco::tank_frequency [vco_test::tank 4.8e9 12 {}] test
} -match near -result 4.8e9

test vco-frequency-2 {a tank that does not swing fails} -body {
    set data [dict create time {0 1e-12 2e-12 3e-12} vdiff {0.1 0.1 0.1 0.1}]
    vco::tank_frequency $data "flat tank"
} -returnCodes error -match glob -result "*flat tank does not oscillate*"

test vco-off-1 {only nodes of low bits count} -body {
    # bit 0 on at 3 V would win if the bit sense were swapped
    set data [vco_test::tank 4.8e9 2 {bp0 3.0 0.1 bn0 3.0 0.1 bp1 0.9 0.7 bn1 0.9 0.6 bp2 0.8 0.2 bn2 0.8 0.2 bp3 1.0 0.3 bn3 1.0 0.3}]
    lmap value [vco::off_extremes $data 1] {format %.3f $value}
} -result {1.600 0.200}

test vco-off-2 {the extremes come from different nodes in either order} -body {
    set data [vco_test::tank 4.8e9 2 {bp0 1.2 0.1 bn0 0.3 0.4 bp1 0.9 0.2 bn1 0.9 0.2 bp2 0.8 0.2 bn2 0.8 0.2 bp3 1.0 0.3 bn3 1.0 0.3}]
    set first [lmap value [vco::off_extremes $data 0] {format %.3f $value}]
    set data [vco_test::tank 4.8e9 2 {bp0 0.3 0.4 bn0 1.2 0.1 bp1 0.9 0.2 bn1 0.9 0.2 bp2 0.8 0.2 bn2 0.8 0.2 bp3 1.0 0.3 bn3 1.0 0.3}]
    list $first [lmap value [vco::off_extremes $data 0] {format %.3f $value}]
} -result {{1.300 -0.100} {1.300 -0.100}}

test vco-off-3 {every bit on leaves no off node} -body {
    set data [vco_test::tank 4.8e9 2 {bp0 1 0.1 bn0 1 0.1 bp1 1 0.1 bn1 1 0.1 bp2 1 0.1 bn2 1 0.1 bp3 1 0.1 bn3 1 0.1}]
    vco::off_extremes $data 15
} -result {{} {}}

test vco-off-4 {a missing node fails} -body {
    vco::off_extremes [vco_test::tank 4.8e9 2 {bp0 1 0.1}] 0
} -returnCodes error -result {key "v(xvco.bn0)" not known in dictionary}

test vco-kvco-1 {slope from the points 0.1 V either side} -body {
    vco::kvco {0.75 4.80e9 0.85 4.81e9 0.95 4.83e9} 0.85
} -match near -result 150e6

test vco-kvco-2 {a falling curve gives a negative gain} -body {
    vco::kvco {0.75 4.83e9 0.85 4.81e9 0.95 4.80e9} 0.85
} -match near -result -150e6

test vco-kvco-3 {a missing point fails} -body {
    vco::kvco {0.75 4.80e9 0.85 4.81e9} 0.85
} -returnCodes error -result {vco: no frequency at vctrl 0.95 V}

test vco-solve-1 {a straight curve gives the straight answer} -body {
    lassign [vco::solve {0.45 4.70e9 0.85 4.78e9 1.25 4.86e9} 4.80e9] vctrl residual bound
    list [format %.6f $vctrl] [format %.0f $residual] $bound
} -result {0.950000 20000000 {}}

test vco-solve-2 {the inverse quadratic through three points of a bent curve} -body {
    lindex [vco::solve {0.55 4.70e9 0.85 4.80e9 1.55 4.90e9} 4.75e9] 0
} -match near -result 0.65

test vco-solve-3 {the first bracket from below on a curve that peaks, and a neighbour out of order left out} -body {
    lassign [vco::solve {0.45 4.70e9 0.85 4.80e9 1.25 4.90e9 1.6 4.85e9} 4.87e9] vctrl residual bound
    list [format %.6f $vctrl] [format %.0f $residual] $bound
} -result {1.130000 20000000 {}}

test vco-solve-4 {targets beyond the curve at either end} -body {
    list [vco::solve {0.45 4.70e9 0.85 4.78e9 1.25 4.86e9} 4.60e9] \
        [vco::solve {0.45 4.70e9 0.85 4.78e9 1.25 4.86e9} 4.95e9]
} -result {{0.45 100000000.0 below} {1.25 90000000.0 above}}

test vco-solve-5 {points out of order fail} -body {
    vco::solve {0.85 4.78e9 0.45 4.70e9} 4.75e9
} -returnCodes error -match glob -result {*must rise in vctrl*}

test vco-solve-6 {a garbled frequency fails} -body {
    vco::solve {0.45 4.70e9 0.85 x} 4.75e9
} -returnCodes error -match glob -result {*not a finite number*}

test vco-solve-7 {a single point fails} -body {
    vco::solve {0.45 4.70e9} 4.75e9
} -returnCodes error -match glob -result {*two or more pairs*}

test vco-bank-1 {straight between samples, and the bands near the range} -body {
    lassign [vco::bank_estimate {0 5.2e9 5 4.9e9 10 4.6e9 15 4.3e9} 4.73e9 4.87e9] estimate near
    list [format %.4f [expr {[lindex $estimate 7] / 1e9}]] $near
} -result {4.7800 {4 5 6 7 8 9}}

test vco-bank-2 {the largest step of any segment sets the margin} -body {
    lindex [vco::bank_estimate {0 5.2e9 5 4.9e9 10 4.8e9 15 4.3e9} 4.73e9 4.87e9] 1
} -result {3 4 5 6 7 8 9 10 11 12}

test vco-bank-3 {a band above the band before it fails} -body {
    vco::bank_estimate {0 5.2e9 5 4.6e9 10 4.9e9 15 4.3e9} 4.72e9 4.88e9
} -returnCodes error -match glob -result {*band 10 at 4.9e+09 Hz is not below band 5*}

test vco-bank-4 {samples without band 15 fail} -body {
    vco::bank_estimate {0 5.2e9 5 4.9e9 10 4.6e9} 4.72e9 4.88e9
} -returnCodes error -match glob -result {*bands 0 and 15*}

test vco-bank-5 {a garbled frequency fails} -body {
    vco::bank_estimate {0 5.2e9 5 x 15 4.3e9} 4.72e9 4.88e9
} -returnCodes error -match glob -result {*not a finite number*}

test vco-bands-1 {nearest band first, a band two counts further is out} -body {
    # one count is 4.6875 MHz at 4.8 GHz
    vco::chosen_bands {4.70e9 4.781e9 4.8105e9 4.86e9} 4.80e9 4.6875e6
} -result {2 1}

test vco-bands-2 {the same bands in the other order} -body {
    vco::chosen_bands {4.86e9 4.8105e9 4.781e9 4.70e9} 4.80e9 4.6875e6
} -result {1 2}

test vco-bands-3 {a band just beyond two counts is out} -body {
    vco::chosen_bands {4.790e9 4.8195e9} 4.80e9 4.6875e6
} -result {0}

test vco-bands-4 {a garbled frequency fails} -body {
    vco::chosen_bands {4.79e9 fast} 4.80e9 4.6875e6
} -returnCodes error -match glob -result "*fast*"

test vco-ranges-1 {each band owns the targets up to a count past the midpoints} -body {
    set ranges [vco::target_ranges {4.90e9 4.85e9 4.80e9 4.75e9 4.70e9} 4.72e9 4.88e9 5e6]
    lmap range $ranges {lmap value $range {expr {$value > 100 ? $value / 1e6 : $value}}}
} -result {{0 4870.0 4880.0} {1 4820.0 4880.0} {2 4770.0 4830.0} {3 4720.0 4780.0} {4 4720.0 4730.0}}

test vco-ranges-2 {the same ranges with the bands in rising order} -body {
    set ranges [vco::target_ranges {4.70e9 4.75e9 4.80e9 4.85e9 4.90e9} 4.72e9 4.88e9 5e6]
    lmap range $ranges {lmap value $range {expr {$value > 100 ? $value / 1e6 : $value}}}
} -result {{0 4720.0 4730.0} {1 4720.0 4780.0} {2 4770.0 4830.0} {3 4820.0 4880.0} {4 4870.0 4880.0}}

test vco-ranges-3 {a band far outside the reference range owns no target} -body {
    lmap range [vco::target_ranges {5.10e9 4.80e9 4.50e9} 4.72e9 4.88e9 5e6] {lindex $range 0}
} -result {1}

test vco-ranges-4 {a garbled frequency fails} -body {
    vco::target_ranges {4.80e9 {}} 4.72e9 4.88e9 5e6
} -returnCodes error -match glob -result "*not a finite number*"

test vco-margin-1 {bands on the short side of the target, less one} -body {
    set bank {4.70e9 4.74e9 4.78e9 4.82e9 4.86e9 4.90e9 4.94e9}
    list [vco::preset_margin $bank 4.72e9] [vco::preset_margin $bank 4.88e9] \
        [vco::preset_margin $bank 4.80e9]
} -result {0 1 2}

test vco-margin-2 {the same margins with the bands in falling order} -body {
    set bank {4.94e9 4.90e9 4.86e9 4.82e9 4.78e9 4.74e9 4.70e9}
    list [vco::preset_margin $bank 4.72e9] [vco::preset_margin $bank 4.88e9] \
        [vco::preset_margin $bank 4.80e9]
} -result {0 1 2}

test vco-margin-3 {a target outside the bank is not bracketed} -body {
    list [vco::preset_margin {4.756e9 4.80e9 5.396e9} 4.72e9] \
        [vco::preset_margin {4.60e9 4.70e9 4.85e9} 4.88e9]
} -result {-1 -1}

test vco-margin-4 {a garbled frequency fails} -body {
    vco::preset_margin {4.70e9 {} 4.90e9} 4.80e9
} -returnCodes error -match glob -result "*not a finite number*"

test vco-margin-5 {a single band fails} -body {
    vco::preset_margin {4.80e9} 4.80e9
} -returnCodes error -match glob -result "*two bands*"

test vco-steps-1 {steps in counts between neighbours in frequency} -body {
    lmap step [vco::preset_steps {4.90e9 4.85e9 4.78e9} 5e6] {format %.1f $step}
} -result {14.0 10.0}

test vco-steps-2 {the same steps with the bands in rising order} -body {
    lmap step [vco::preset_steps {4.78e9 4.85e9 4.90e9} 5e6] {format %.1f $step}
} -result {14.0 10.0}

test vco-steps-3 {a garbled frequency fails} -body {
    vco::preset_steps {4.78e9 x 4.90e9} 5e6
} -returnCodes error -match glob -result "*not a finite number*"

test vco-steps-4 {a zero count size fails} -body {
    vco::preset_steps {4.78e9 4.90e9} 0
} -returnCodes error -match glob -result "*positive count size*"

# start-up

proc vco_test::record {name} {
    variable root
    return [measure::read_wrdata [file join $root tests cases $name.wrdata]]
}

# percent a ns, as the bench prints it
proc vco_test::rate {data} {
    format %.1f [expr {[lindex [vco::growth $data $vco::start_window test] 0] * 1e-7}]
}

test vco-start-1 {band 15 at ss, 125 C and 0.807 V grows from the kick} -body {
    vco_test::rate [vco_test::record vco_start_growing]
} -result 5.0

test vco-start-2 {band 15 at ss, 125 C and 0.45 V rings down from the kick} -body {
    vco_test::rate [vco_test::record vco_start_decaying]
} -result -3.2

test vco-start-3 {a ringing tank still gives a frequency, which the judgement must refuse} -body {
    set data [vco::slice [vco_test::record vco_start_decaying] $vco::start_window]
    list [expr {abs([vco::tank_frequency $data test] - 4.3e9) < 0.2e9}] \
        [vco::oscillates -0.08e7 [lindex [vco::growth [vco_test::record vco_start_decaying] $vco::start_window test] 0]]
} -result {1 0}

test vco-start-4 {a record without the tank swing fails} -body {
    set data [vco_test::record vco_start_growing]
    vco::growth [dict create time [dict get $data time] vdiff [lmap value [dict get $data vdiff] {expr {0.0}}]] \
        $vco::start_window "flat tank"
} -returnCodes error -match glob -result {*flat tank has no swing*}

test vco-start-5 {a record that ends before the start-up window fails} -body {
    set data [vco_test::record vco_start_growing]
    vco::growth [vco::slice $data {0 0.4e-9}] $vco::start_window test
} -returnCodes error -match glob -result {*no window*}

test vco-start-6 {a garbled record fails} -body {
    measure::read_wrdata [file join $vco_test::root tests cases garbled.wrdata]
} -returnCodes error -match glob -result {*not a finite number*}

test vco-start-7 {a start-up run holds one level from a small kick, from rest} -body {
    set text [vco::start_run 15 0.45 /tmp/out.txt -40]
    list [regexp -all {alterparam vctrl_[1-4] = 0.45\n} $text] [regexp {alterparam kick = 0.001\n} $text] \
        [regexp {tran \S+ 1.5000e-09 0 } $text] \
        [expr {[string first reset $text] < [string first "option temp=-40" $text]}]
} -result {4 1 1 1}

test vco-start-8 {a staircase run after a start-up run kicks at 10 mA again} -body {
    regexp {alterparam kick = 0.01\n} [vco::run 15 {0.85 0.45} /tmp/out.txt vdiff]
} -result 1

test vco-start-9 {a garbled level fails} -body {
    vco::start_run 15 0.4x /tmp/out.txt
} -returnCodes error -match glob -result {*not a finite number*}

test vco-oscillates-1 {a growing window needs no start-up run} -body {
    vco::oscillates 1e7
} -result 1

test vco-oscillates-2 {a falling window is judged by its start-up run, either way} -body {
    list [vco::oscillates -2e7 5e7] [vco::oscillates -2e7 -3e7]
} -result {1 0}

test vco-oscillates-3 {a falling window without a start-up run fails} -body {
    vco::oscillates -2e7
} -returnCodes error -match glob -result {*needs a start-up run*}

test vco-oscillates-4 {a garbled rate fails} -body {
    vco::oscillates x
} -returnCodes error -match glob -result {*not a finite number*}

test vco-live-1 {a point that rings down gives no frequency} -body {
    vco::live_frequencies {0.45 4.10e9 0.807 4.16e9 1.25 4.23e9} \
        {0.45 -8e7 0.807 -1.5e7 1.25 5e7} {0.45 -3.2e7 0.807 5e7}
} -result {4160000000.0 4230000000.0}

test vco-live-2 {the same band with the levels given in another order} -body {
    vco::live_frequencies {1.25 4.23e9 0.45 4.10e9 0.807 4.16e9} \
        {0.807 -1.5e7 1.25 5e7 0.45 -8e7} {0.807 5e7 0.45 -3.2e7}
} -result {4160000000.0 4230000000.0}

test vco-live-3 {a point without a growth fails} -body {
    vco::live_frequencies {0.45 4.10e9 1.25 4.23e9} {1.25 5e7} {}
} -returnCodes error -match glob -result {*no growth at vctrl 0.45*}

test vco-preset-1 {the preset of each operating point in the log} -body {
    vco::preset_levels "Circuit: x\nv(vpreset) = 8.0732445719e-01\nmore\nv(vpreset) = 8.5e-01\n" 2
} -result {0.807 0.850}

test vco-preset-2 {a missing preset fails} -body {
    vco::preset_levels "v(vpreset) = 8.07e-01\n" 2
} -returnCodes error -match glob -result {*1 preset levels in the log, 2 expected*}

test vco-preset-3 {a garbled preset fails} -body {
    vco::preset_levels "v(vpreset) = 8.07x-01\n" 1
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
