lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::ilfd

set corner [bench::env corner]
set references {147.5e6 152.5e6}

# free-running codes, vco off and injection bias on
for {set code 0} {$code < 8} {incr code} {
    bench::figure fr_code${code}_ghz [expr {[ilfd::free_frequency $code] / 1e9}]
}

# the logic's calibration at both reference ends
foreach fref $references {
    set calibration($fref) [ilfd::calibrate $fref]
    set tag [format %.0f [expr {$fref / 1e5}]]
    bench::figure code_$tag [dict get $calibration($fref) code]
    bench::figure offset_pct_$tag [dict get $calibration($fref) offset_pct]
    bench::figure target_count_$tag [dict get $calibration($fref) target_count] %.0f
}
bench::figure target_ghz [expr {$ilfd::target_hz / 1e9}]

set drive [ilfd::drive]
bench::figure vco_swing_v [dict get $drive amplitude]
bench::figure vco_common_v [dict get $drive common]

# windows with and without C1 at every chosen code
set codes {}
foreach fref $references {
    set code [dict get $calibration($fref) code]
    if {$code ni $codes} {
        lappend codes $code
    }
}
foreach code $codes {
    set window($code) [ilfd::window $code]
}

# The range without C1 is placed from one beat a side at the first chosen code, twice
# as far out as usual for shorter slips, because no row judges it.
set open_code [lindex $codes 0]
set guard $ilfd::guard
set ilfd::guard [expr {2 * $guard}]
set open_window [ilfd::beat_window $open_code ilfd_open 0]
set ilfd::guard $guard

# edges at the worst accepted calibration error, over both reference ends
set calibrations {}
set windows {}
set centre_offset 0
foreach fref $references {
    set code [dict get $calibration($fref) code]
    lappend calibrations $calibration($fref)
    dict set windows $code $window($code)
    set low [dict get $window($code) f_low_hz]
    set high [dict get $window($code) f_high_hz]
    set centre [expr {($low + $high) / 2 / (4 * [ilfd::free_frequency $code]) - 1}]
    if {abs($centre) > abs($centre_offset)} {
        set centre_offset $centre
    }
}
set edges [ilfd::shifted $calibrations $windows]

foreach code $codes {
    ilfd::report "code $code" $window($code)
}
ilfd::report "code $open_code without C1, beats only" $open_window
bench::figure f_low_ghz [expr {[dict get $edges f_low_hz] / 1e9}] %.5g
bench::figure f_high_ghz [expr {[dict get $edges f_high_hz] / 1e9}] %.5g
bench::figure f_low_raw_ghz [expr {[dict get $edges raw_low_hz] / 1e9}]
bench::figure f_high_raw_ghz [expr {[dict get $edges raw_high_hz] / 1e9}]
bench::figure range_pct [dict get $edges range_pct]
bench::figure range_open_pct [ilfd::range_pct $open_window]
bench::figure range_open_code $open_code %d
bench::figure centre_offset_pct [expr {100 * $centre_offset}]
set judged [dict values $windows]
bench::figure resolution_pct [expr {100 * [ilfd::worst $judged resolution]}]
bench::figure slip_ns [expr {1e9 * [ilfd::worst $judged slip_low_s slip_high_s]}] %.1f
bench::figure judge_ns [expr {1e9 * [ilfd::worst $judged judge_low_s judge_high_s]}] %.1f
bench::figure bracket_pct [expr {100 * [ilfd::bracket $judged]}]
bench::figure lock_runs [llength $ilfd::trials] %d

# injection device bias and the bank's off nodes at the first chosen code
set code [lindex $codes 0]
set bias [ilfd::operating_point $code]
bench::figure m3_vth_v [dict get $bias vth]
bench::figure m3_vgs_dc_v [dict get $bias vgs]
bench::figure m3_vgs_peak_v [dict get $ilfd::vgs_peak $code]
set nodes [ilfd::off_nodes $code]
bench::figure off_peak_v [dict get $nodes peak]
bench::figure off_trough_v [dict get $nodes trough]
bench::figure ilfd_current_ma [expr {1e3 * $ilfd::free(current_$code)}]
bench::figure buf_current_ma [expr {1e3 * $ilfd::free(buffer_$code)}]
bench::figure cpu_s $ilfd::cpu %.1f
