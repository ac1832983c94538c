package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval logic_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $logic_test::root scripts lib]
package require shelq::logic

# files in the temporary directory, removed by cleanupTests
proc logic_test::write {name text} {
    return [tcltest::makeFile $text $name]
}

# counts

test logic-count-1 {75 MHz over 1024 cycles of 73.75 MHz} -body {
    format %.2f [logic::expected_count 1024 75e6 147.5e6]
} -result 1041.36

test logic-count-2 {the count follows the window, not its square} -body {
    format %.2f [logic::expected_count 512 75e6 152.5e6]
} -result 503.61

test logic-count-3 {a garbled frequency fails} -body {
    logic::expected_count 1024 7x5e6 150e6
} -returnCodes error -match glob -result {*not a number*}

# ILFD code

test logic-code-1 {nearest code wins} -body {
    logic::choose_code {1100 1070 1045 1020 990} 1041
} -result 2

test logic-code-2 {the same counts in the other order} -body {
    logic::choose_code {990 1020 1045 1070 1100} 1041
} -result 2

test logic-code-3 {12 counts off at 1000 is accepted, 13 is not} -body {
    list [logic::choose_code {1012 900} 1000] [catch {logic::choose_code {1013 900} 1000}]
} -result {0 1}

test logic-code-4 {below the target the same bound applies} -body {
    list [logic::choose_code {988} 1000] [catch {logic::choose_code {987} 1000}]
} -result {0 1}

test logic-code-5 {a timed-out code is skipped} -body {
    logic::choose_code {{} 1005 1030} 1000
} -result 1

test logic-code-6 {every code timed out} -body {
    logic::choose_code {{} {} {}} 1000
} -returnCodes error -result {logic: no ILFD code within 1.2 %}

test logic-code-7 {a tie goes to the lower code} -body {
    logic::choose_code {1004 996} 1000
} -result 0

test logic-code-8 {a garbled count fails} -body {
    logic::choose_code {1004 abc} 1000
} -returnCodes error -match glob -result {*not a number*}

# band

test logic-band-1 {falling run, nearest the target} -body {
    logic::choose_band {1058 1062 1075 1082 1071 1060 1050 1039 1029 1018 1009 1029 1036} 1024 1024
} -result 8

test logic-band-2 {the nearest band below the target in the other order of errors} -body {
    logic::choose_band {1082 1071 1060 1050 1039 1030 1019 1009} 1024 1024
} -result 6

test logic-band-3 {rising counts are pulled bands, never a run} -body {
    # the bands above the upper locking edge of a cold start at 152.5 MHz
    logic::choose_band {1022 1026 1038 1047} 1024 1024
} -returnCodes error -result {logic: no locked run of bands brackets the target}

test logic-band-4 {pulled bands beside the run are left out} -body {
    logic::choose_band {1022 1026 1038 1047 1036 1026 1015 1005 995 985 975 998 1005} 1024 1024
} -result 5

test logic-band-5 {a run that does not bracket the target fails} -body {
    logic::choose_band {1100 1090 1080 1070 1060} 1024 1024
} -returnCodes error -result {logic: no locked run of bands brackets the target}

test logic-band-6 {a timeout breaks the run, so only the end bands remain} -body {
    # band 1 ends its run 6 counts above the target and band 3 starts the next 4 below it
    logic::choose_band {1040 1030 {} 1020 1010} 1024 1024
} -result 3

test logic-band-7 {steps of 4 to 16 at 1024 belong to a run} -body {
    list [logic::choose_band {1040 1024} 1024 1024] [catch {logic::choose_band {1041 1024} 1024 1024}] \
        [logic::choose_band {1027 1023} 1024 1024] [catch {logic::choose_band {1026 1023} 1024 1024}]
} -result {1 1 1 1}

test logic-band-8 {the target on a band's count} -body {
    logic::choose_band {1040 1032 1024 1016} 1024 1024
} -result 2

test logic-band-10 {a run that ends one count above the target gives its last band} -body {
    # cold start at ss and 147.5 MHz with 512-cycle windows, band 4 pulled at the preset
    logic::choose_band {532 526 521 515 513 519 521 521 521 522 522 522 522 522 522 522} 512 512
} -result 4

test logic-band-11 {a tie keeps the lower band, one count either way decides} -body {
    list [logic::choose_band {515 509 504 499 497 501} 512 512] \
        [logic::choose_band {516 509 504 499 497 501} 512 512] \
        [logic::choose_band {515 508 504 499 497 501} 512 512]
} -result {0 1 0}

test logic-band-9 {a garbled count fails} -body {
    logic::choose_band {1040 10x2 1024} 1024 1024
} -returnCodes error -match glob -result {*not a number*}

# bank placed for a last locked band short of the target

test logic-short-1 {at the low window edge the band above the gap is the one inside} -body {
    set placed [logic::short_scale {4.90e9 4.84e9 4.78e9 4.72e9 4.66e9} 4.72e9 4.697e9 low]
    list [format %.6f [dict get $placed scale]] [dict get $placed band] [format %.2f [expr {[dict get $placed margin] / 1e6}]] \
        [format %.6f [dict get $placed low]] [format %.6f [dict get $placed high]]
} -result {1.003945 3 18.62 1.000000 1.007940}

test logic-short-2 {at the high window edge the band below the gap is the one inside} -body {
    set placed [logic::short_scale {5.02e9 4.96e9 4.90e9 4.84e9 4.78e9} 4.88e9 4.918e9 high]
    list [format %.6f [dict get $placed scale]] [dict get $placed band] [format %.2f [expr {[dict get $placed margin] / 1e6}]] \
        [format %.6f [dict get $placed low]] [format %.6f [dict get $placed high]]
} -result {1.005955 3 11.18 1.003673 1.008264}

test logic-short-3 {bands out of order fail} -body {
    logic::short_scale {4.66e9 4.72e9 4.78e9} 4.72e9 4.697e9 low
} -returnCodes error -match glob -result {*band 1 does not lie below band 0}

test logic-short-4 {the pair that moves the bank least wins, first, inside or last} -body {
    list [dict get [logic::short_scale {4.79e9 4.73e9 4.67e9 4.61e9} 4.72e9 4.697e9 low] band] \
        [dict get [logic::short_scale {4.73e9 4.67e9 4.61e9 4.55e9 4.49e9} 4.72e9 4.697e9 low] band] \
        [dict get [logic::short_scale {4.96e9 4.90e9 4.84e9 4.78e9} 4.72e9 4.697e9 low] band]
} -result {1 0 2}

test logic-short-5 {the target beyond the window edge, as at ss} -body {
    # every band inside the window lies above the target, the gap runs from 4.72 to 4.775 GHz
    set placed [logic::short_scale {4.90e9 4.84e9 4.78e9 4.72e9} 4.72e9 4.775e9 low]
    list [format %.6f [dict get $placed scale]] [dict get $placed band]
} -result {0.999474 2}

test logic-short-6 {band steps smaller than the gap fail} -body {
    logic::short_scale {4.74e9 4.72e9 4.70e9} 4.72e9 4.697e9 low
} -returnCodes error -match glob -result {*no pair of bands spans*}

test logic-short-7 {a garbled band, one band or an unknown side fails} -body {
    list [catch {logic::short_scale {4.8e9 4.7x9} 4.72e9 4.697e9 low} message] $message \
        [catch {logic::short_scale {4.8e9} 4.72e9 4.697e9 low} message] $message \
        [catch {logic::short_scale {4.8e9 4.7e9} 4.72e9 4.697e9 middle} message] $message
} -match glob -result {1 {*not a number*} 1 {*at least 2*} 1 {*neither low nor high}}

# VCO and ILFD seen by the band search

test logic-vco-1 {a band at its own fit point} -body {
    format %.0f [logic::vco_frequency 4.8e9 190e6 -100e6 0.85]
} -result 4800000000

test logic-vco-2 {below and above the fit point, with the curvature} -body {
    list [format %.0f [logic::vco_frequency 4.8e9 190e6 -100e6 0.75]] \
        [format %.0f [logic::vco_frequency 4.8e9 190e6 -100e6 0.95]]
} -result {4780000000 4818000000}

test logic-vco-3 {a garbled control voltage fails} -body {
    logic::vco_frequency 4.8e9 190e6 0 0.8x
} -returnCodes error -match glob -result {*not a number*}

test logic-ilfd-1 {inside the locking range the ILFD follows} -body {
    list [format %.0f [logic::ilfd_output 1.226e9 1.2e9 27e6]] [format %.0f [logic::ilfd_output 1.174e9 1.2e9 27e6]]
} -result {1226000000 1174000000}

test logic-ilfd-2 {pulled toward free by the beat, on either side} -body {
    # offsets of 45 MHz over a 27 MHz half range beat at 36 MHz
    list [format %.0f [logic::ilfd_output 1.245e9 1.2e9 27e6]] [format %.0f [logic::ilfd_output 1.155e9 1.2e9 27e6]]
} -result {1209000000 1191000000}

test logic-ilfd-3 {free beyond the reach} -body {
    format %.0f [logic::ilfd_output 1.5e9 1.2e9 27e6]
} -result 1200000000

test logic-ilfd-4 {a missing locking range fails} -body {
    logic::ilfd_output 1.2e9 1.2e9 {}
} -returnCodes error -match glob -result {*not a number*}

# event log

set logic_test::log {scenario 0 window 512 ilfd_target 512 band_target 512
reset_released 100.000
controls 0 0 0 0110101 0 200.000
controls 0 0 0 0110001 1 300.000
count ilfd 0 540 1 1000.000
count ilfd 1 0 0 2000.000
controls 7 5 1 0100111 1 3000.000
controls 7 5 1 0101011 1 3013.333
status 00011 1 3900.000
register end 2 7 4000.000
done 5000.000
}

test logic-log-1 {records and counts} -body {
    set records [logic::read_log [logic_test::write good.log $logic_test::log]]
    logic::counts $records ilfd
} -result {540 {}}

test logic-log-2 {lock time from the pump enable} -body {
    set records [logic::read_log [logic_test::write good.log $logic_test::log]]
    format %.3f [logic::lock_time $records]
} -result 886.667

test logic-log-2.1 {lock time from the release when the pump was enabled ahead of it} -body {
    set log [string map {"controls 7 5 1 0100111 1 3000.000" "controls 7 5 1 0101111 1 2750.000"} $logic_test::log]
    set records [logic::read_log [logic_test::write early.log $log]]
    format %.3f [logic::lock_time $records]
} -result 886.667

test logic-log-2.2 {a pump enabled with the dividers held throughout never closes the loop} -body {
    set log [string map {0101011 0101111} $logic_test::log]
    logic::lock_time [logic::read_log [logic_test::write held.log $log]]
} -returnCodes error -match glob -result {*never closed*}

test logic-log-2.3 {the loop closes at the release, not at the pump enable ahead of it} -body {
    set log [string map {"controls 7 5 1 0100111 1 3000.000" "controls 7 5 1 0101111 1 2750.000"} $logic_test::log]
    set records [logic::read_log [logic_test::write early.log $log]]
    list [logic::close_time $records] [logic::close_time $records 3100] [logic::control_time $records cp_en 1]
} -result {3013.333 {} 2750.000}

test logic-log-3 {time with div_rst asserted} -body {
    set records [logic::read_log [logic_test::write good.log $logic_test::log]]
    # held from 200 to 300 ns and from 3000 to 3013.333 ns
    format %.3f [logic::held_time $records div_rst 100]
} -result 113.333

test logic-log-4 {register read back} -body {
    set records [logic::read_log [logic_test::write good.log $logic_test::log]]
    logic::register $records end 2
} -result 7

test logic-log-5 {no lock fails} -body {
    set records [logic::read_log [logic_test::write nolock.log [string map {"status 00011" "status 00010"} $logic_test::log]]]
    logic::lock_time $records
} -returnCodes error -match glob -result {*no lock*}

test logic-log-6 {a truncated line fails} -body {
    logic::read_log [logic_test::write short.log "reset_released 100.000\ncount ilfd 0 540\n"]
} -returnCodes error -match glob -result {*garbled*}

test logic-log-7 {an unknown kind fails} -body {
    logic::read_log [logic_test::write unknown.log "reset_released 100.000\nlocked 3.0\n"]
} -returnCodes error -match glob -result {*garbled*}

test logic-log-8 {an empty log fails} -body {
    logic::read_log [logic_test::write empty.log ""]
} -returnCodes error -match glob -result {*empty*}

test logic-log-9 {a missing log fails} -body {
    logic::read_log [file join [tcltest::temporaryDirectory] none.log]
} -returnCodes error -match glob -result {*no event log*}

test logic-log-10 {a garbled control word fails} -body {
    set records [logic::read_log [logic_test::write bits.log [string map {0101011 01x1011} $logic_test::log]]]
    logic::lock_time $records
} -returnCodes error -match glob -result {*no control*}

# loss at the lock timeout

set logic_test::never {reset_released 100.000
controls 7 5 1 0100111 1 3000.000
controls 7 5 1 0101011 1 3013.333
status 00010 0 3013.333
status 10010 0 23026.667
controls 7 5 1 0110101 0 23040.000
done 30000.000
}

test logic-loss-1 {lost_lock 20 us after the pump enable} -body {
    format %.3f [logic::loss_time [logic::read_log [logic_test::write never.log $logic_test::never]]]
} -result 20013.334

test logic-loss-2 {a lock ahead of the loss fails} -body {
    logic::loss_time [logic::read_log [logic_test::write never.log \
        [string map {"status 00010 0 3013.333" "status 00011 1 9000.000"} $logic_test::never]]]
} -returnCodes error -match glob -result {*locked at 9000.000 ns, before lost_lock*}

test logic-loss-3 {no loss fails} -body {
    logic::loss_time [logic::read_log [logic_test::write never.log \
        [string map {"status 10010 0" "status 00010 0"} $logic_test::never]]]
} -returnCodes error -match glob -result {*no lost_lock*}

test logic-loss-4 {a loss before the pump enable is not counted, nor is a garbled status} -body {
    list [catch {logic::loss_time [logic::read_log [logic_test::write never.log \
            [string map {"23026.667" "2026.667"} $logic_test::never]]]} message] $message \
        [catch {logic::loss_time [logic::read_log [logic_test::write never.log \
            [string map {"status 10010 0" "status 1010 0"} $logic_test::never]]]} message] $message
} -match glob -result {1 {*no lost_lock*} 1 {*garbled status*}}

# phase error at lock entry

test logic-entry-1 {feedback lagging at one entry, leading at the next} -body {
    set records [logic::read_log [logic_test::write entry.log "entry reference 3017.611
entry feedback 3018.611
entry reference 9017.500
entry feedback 9017.250
done 9500.000
"]]
    lmap error [logic::entry_errors $records] {format %.3f $error}
} -result {1.000 -0.250}

test logic-entry-2 {the feedback logged first gives the same errors} -body {
    set records [logic::read_log [logic_test::write entry.log "entry feedback 3018.611
entry reference 3017.611
entry feedback 9017.250
entry reference 9017.500
"]]
    lmap error [logic::entry_errors $records] {format %.3f $error}
} -result {1.000 -0.250}

test logic-entry-3 {a missing feedback edge fails} -body {
    set records [logic::read_log [logic_test::write entry.log "entry reference 3017.611
entry reference 9017.500
entry feedback 9017.250
"]]
    logic::entry_errors $records
} -returnCodes error -match glob -result {*2 reference and 1 feedback*}

test logic-entry-4 {no entry at all fails} -body {
    logic::entry_errors [logic::read_log [logic_test::write entry.log "done 9500.000\n"]]
} -returnCodes error -match glob -result {*0 reference and 0 feedback*}

test logic-entry-5 {a garbled edge name or time fails} -body {
    list [catch {logic::entry_errors [logic::read_log [logic_test::write entry.log "entry refrence 1.0\nentry feedback 2.0\n"]]} message] $message \
        [catch {logic::entry_errors [logic::read_log [logic_test::write entry.log "entry reference 1.x\nentry feedback 2.0\n"]]} message] $message
} -match glob -result {1 {*neither reference nor feedback} 1 {*not a number*}}

test logic-entry-6 {rising edges from the event table of the log} -body {
    set log "Total analysis time (seconds) = 54.6\nTime or Step\nentry_ref\nentry_fb\n
0.0000000000e+00    0s    0s
6.0966327237e-05    1s    0s
6.0966752444e-05    1s    1s
7.0000000000e-05    0s    0s
8.0000000000e-05    0s    1s
8.0000030000e-05    1s    1s
"
    set records [logic::entry_records $log]
    list $records [lmap error [logic::entry_errors $records] {format %.3f $error}]
} -result {{{entry reference 60966.327} {entry feedback 60966.752} {entry feedback 80000.000} {entry reference 80000.030}} {0.425 -0.030}}

test logic-entry-7 {a log without the table, or with a garbled time, fails} -body {
    list [catch {logic::entry_records "Total analysis time (seconds) = 54.6\n"} message] $message \
        [catch {logic::entry_records "0.0 0s 0s\n1.2.3e-05 1s 0s\n"} message] $message
} -match glob -result {1 {*no event table*} 1 {*not a number*}}

# case selection

test logic-select-1 {nothing named runs every case} -body {
    logic::select {cold_tt_147 no_band c1_at_0v} {}
} -result {cold_tt_147 no_band c1_at_0v}

test logic-select-2 {named cases keep the bench's order} -body {
    logic::select {cold_tt_147 no_band c1_at_0v} {c1_at_0v cold_tt_147}
} -result {cold_tt_147 c1_at_0v}

test logic-select-3 {a misspelled case fails instead of running nothing} -body {
    logic::select {count_stopped_one count_stopped_all} {count_stopped_al}
} -returnCodes error -result {logic: no case count_stopped_al}

# C1 leak in standby

test logic-leak-1 {the fitted droop over 1 ms} -body {
    # 12 pF losing 58.6 mV in 1 ms
    format %.4g [logic::leak_current 0.0586 12e-12]
} -result 7.032e-10

test logic-leak-2 {a tenth of the standby carries the whole droop, with its sign} -body {
    list [format %.4g [logic::leak_current 0.0586 12e-12 100 1000]] \
        [format %.4g [logic::leak_current -0.0586 12e-12 1000 100]]
} -result {7.032e-09 -7.032e-11}

test logic-leak-3 {a zero standby or a garbled droop fails} -body {
    list [catch {logic::leak_current 0.0586 12e-12 0 1000} message] $message \
        [catch {logic::leak_current 0.05x6 12e-12} message] $message
} -match glob -result {1 {*must be positive} 1 {*not a number*}}

# ILFD counts against the model

test logic-counts-1 {a stopped code that scored a count} -body {
    logic::count_misses {515 0 498} {514 {} 497}
} -result {{ILFD code 1 counted 0 with its clock stopped}}

test logic-counts-2 {a live code that timed out} -body {
    logic::count_misses {515 {} 498} {514 530 497}
} -result {{ILFD code 1 timed out, model 530}}

test logic-counts-3 {three counts off either way miss, two do not} -body {
    list [logic::count_misses {517 494} {514 497}] [logic::count_misses {516 499} {514 497}] \
        [logic::count_misses {511 500} {514 497}]
} -result {{{ILFD code 0 counted 517, model 514} {ILFD code 1 counted 494, model 497}} {} {{ILFD code 0 counted 511, model 514} {ILFD code 1 counted 500, model 497}}}

test logic-counts-4 {both timed out is no miss} -body {
    logic::count_misses {{} {}} {{} {}}
} -result {}

test logic-counts-5 {a missing count or a garbled one fails} -body {
    list [catch {logic::count_misses {515} {514 497}} message] $message \
        [catch {logic::count_misses {515 4x8} {514 497}} message] $message
} -match glob -result {1 {logic: 1 counts against 2 from the model} 1 {*not a number*}}

# fitted values with the divider's release

set logic_test::values [dict create corner ss vdd 1.71 vco_band_hz [lrepeat 16 4.8e9] kvco_hz_v [lrepeat 16 1.9e8] \
    kvco2_hz_v2 [lrepeat 16 -1e8] ilfd_code_hz [lrepeat 8 1.2e9] ilfd_target_hz 1.208e9 ilfd_lock_hz 3.6e7 \
    icp_code_a {1.5e-4 2e-4 2.5e-4 3e-4} r_ohm 21e3 c1_f 13.5e-12 c2_f 0.89e-12 vpreset_v 0.807 \
    pfd_reset_s 450e-12 pfd_delay_s 360e-12 div_delay_s 760e-12 wake_s 153e-9 droop_v 0.0586]
set logic_test::pump_wake {up {2.5e-9 0 3.3e-7 0.02 3.5e-7 0.8 3.7e-7 1.0} dn {2.5e-9 0 3.1e-7 0.2 3.5e-7 1.0}}

test logic-fit-1 {the release and first count read back beside the fitted values} -body {
    set path [logic_test::write fit.tcl ""]
    logic::write_fit $path $logic_test::values {delay_s 7.6e-10 first_count 3 release_s 6.44e-10} $logic_test::pump_wake
    set fit [logic::read_fit $path]
    list [dict get $fit corner] [dict get $fit div_first_count] [expr {[dict get $fit div_release_s] == 6.44e-10}] \
        [dict get $fit ilfd_lock_hz] [dict get $fit pump_wake_dn]
} -result {ss 3 1 3.6e7 {2.5e-9 0 3.1e-7 0.2 3.5e-7 1.0}}

test logic-fit-2 {a divider fit without its first count fails} -body {
    logic::write_fit [logic_test::write fit.tcl ""] $logic_test::values {delay_s 7.6e-10 release_s 6.44e-10} \
        $logic_test::pump_wake
} -returnCodes error -result {logic: the divider fit has no first_count}

test logic-fit-3 {a file without the release, or with a count that is no count, fails} -body {
    set path [logic_test::write fit.tcl ""]
    fit::write_values $path $logic_test::values
    set first [list [catch {logic::read_fit $path} message] $message]
    logic::write_fit $path $logic_test::values {first_count 2.5 release_s 6.44e-10} $logic_test::pump_wake
    set second [list [catch {logic::read_fit $path} message] $message]
    logic::write_fit $path $logic_test::values {first_count 3 release_s -6.44e-10} $logic_test::pump_wake
    concat $first $second [list [catch {logic::read_fit $path} message] $message]
} -match glob -result {1 {*has no div_release_s} 1 {*not a positive count: 2.5} 1 {*not positive}}

test logic-fit-5 {a pump wake without its down gains, out of order or short of its settled gain fails} -body {
    set path [logic_test::write fit.tcl ""]
    set divider {first_count 3 release_s 6.44e-10}
    set first [list [catch {logic::write_fit $path $logic_test::values $divider [dict remove $logic_test::pump_wake dn]} message] $message]
    logic::write_fit $path $logic_test::values $divider [dict replace $logic_test::pump_wake up {3.5e-7 0.8 3.3e-7 1.0}]
    set second [list [catch {logic::read_fit $path} message] $message]
    logic::write_fit $path $logic_test::values $divider [dict replace $logic_test::pump_wake dn {2.5e-9 0 3.5e-7 0.5}]
    set third [list [catch {logic::read_fit $path} message] $message]
    logic::write_fit $path $logic_test::values $divider [dict replace $logic_test::pump_wake dn {2.5e-9 0 3.5e-7 1x}]
    concat $first $second $third [list [catch {logic::read_fit $path} message] $message]
} -match glob -result {1 {logic: the pump wake has no dn gains} 1 {*times that do not increase} 1 {*ends at a gain of 0.5*} 1 {*not a number*}}

test logic-wake-1 {the time at half gain lies on the line that crosses it} -body {
    list [expr {[logic::wake_time [dict get $logic_test::pump_wake up] 0.5] * 1e9}] \
        [expr {[logic::wake_time [dict get $logic_test::pump_wake dn] 0.5] * 1e9}]
} -match glob -result {342.3* 325.0*}

test logic-wake-2 {a wake that never reaches the level fails} -body {
    logic::wake_time {0 0 1e-7 0.3} 0.5
} -returnCodes error -result {logic: the wake never reaches a gain of 0.5}

test logic-fit-4 {a missing file fails} -body {
    logic::read_fit [file join [tcltest::temporaryDirectory] none_fit.tcl]
} -returnCodes error -match glob -result {*no fitted values file*}

cleanupTests
