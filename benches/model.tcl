lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::top
package require shelq::model
package require shelq::fit
package require shelq::logic

set started [clock milliseconds]
set corner [fit::corner]
set values [dict get $corner values]

# vco bank at 0.85 V
set band 0
foreach f [dict get $values vco_band_hz] kvco [dict get $values kvco_hz_v] kvco2 [dict get $values kvco2_hz_v2] {
    bench::figure band${band}_ghz [expr {$f / 1e9}] %.5g
    bench::figure band${band}_kvco_mhz_v [expr {$kvco / 1e6}]
    bench::figure band${band}_kvco2_mhz_v2 [expr {$kvco2 / 1e6}]
    incr band
}

# ilfd
set ilfd [dict get $corner ilfd]
set code 0
foreach f [dict get $values ilfd_code_hz] {
    bench::figure ilfd_code${code}_ghz [expr {$f / 1e9}] %.5g
    incr code
}
bench::figure ilfd_code [dict get $ilfd code] %d
bench::figure ilfd_target_ghz [expr {[dict get $ilfd target] / 1e9}] %.5g
bench::figure ilfd_offset_pct [dict get $ilfd offset_pct]
bench::figure ilfd_window_low_ghz [expr {[dict get $ilfd f_low] / 1e9}] %.5g
bench::figure ilfd_window_high_ghz [expr {[dict get $ilfd f_high] / 1e9}] %.5g
bench::figure ilfd_lock_mhz [expr {[dict get $values ilfd_lock_hz] / 1e6}]

# pump, detector, dividers, preset and wake
set code 0
foreach gain [dict get $values icp_code_a] {
    bench::figure icp_code${code}_ua [expr {$gain * 1e6}]
    incr code
}
bench::figure pfd_reset_ps [expr {[dict get $values pfd_reset_s] * 1e12}]
bench::figure pfd_delay_ps [expr {[dict get $values pfd_delay_s] * 1e12}]
bench::figure div_delay_ps [expr {[dict get $values div_delay_s] * 1e12}]
bench::figure vpreset_v [dict get $values vpreset_v]
bench::figure wake_ns [expr {[dict get $values wake_s] * 1e9}]
bench::figure droop_mv [expr {[dict get $values droop_v] * 1e3}]

set path [file join [bench::dir] model_fit.tcl]
fit::write_values $path $values
fit::read_values $path

# loop figures at each reference end, at the band and pump code that the logic sets
set ends [dict get $corner ends]
set nominal [dict get $ends 150e6]
set figures {}
foreach fref {147.5e6 152.5e6} {
    set point [dict get $ends $fref]
    set params [dict get $point params]
    set slope [dict get $point slope]
    set filter [dict get $point filter]
    set curve [dict get $point curve]
    puts "fref_mhz = [format %.1f [expr {$fref / 1e6}]]"
    bench::figure band [dict get $point band] %d
    bench::figure pump_code [dict get $point icp_code] %d
    bench::figure vctrl_v [dict get $point vctrl]
    bench::figure kvco_mhz_v [expr {[dict get $point kvco] / 1e6}]
    bench::figure curve_residual_mhz [expr {[dict get $curve residual] / 1e6}]
    bench::figure icp_slope_ua [expr {[dict get $slope icp_eff_a] * 1e6}]
    bench::figure icp_up_ua [expr {abs([dict get $slope up_a]) * 1e6}]
    bench::figure icp_dn_ua [expr {abs([dict get $slope dn_a]) * 1e6}]
    bench::figure static_offset_ps [expr {[dict get $slope offset_s] * 1e12}]
    bench::figure pump_tau_ps [expr {[dict get $params pump_tau] * 1e12}]
    bench::figure r_kohm [expr {[dict get $filter r] / 1e3}]
    bench::figure c1_pf [expr {[dict get $filter c1] * 1e12}]
    bench::figure c2_pf [expr {[dict get $filter c2] * 1e12}]

    # every pump code, with the slope gains taken at 150 MHz, for the pump table
    dict for {code other} [dict get $nominal slopes] {
        set trial [dict merge $params [dict create icp_slope [dict get $other icp_eff_a]]]
        bench::figure bandwidth_code${code}_mhz [dict get [model::loop_figures $trial] bandwidth_mhz]
    }

    set result [model::loop_figures $params]
    lappend figures $result
    bench::figure crossover_mhz [dict get $result crossover_mhz]
    bench::figure bandwidth_mhz [dict get $result bandwidth_mhz]
    bench::figure phase_margin_deg [dict get $result phase_margin_deg]
}
set worst [fit::worst_ends $figures]
bench::figure bandwidth_low_mhz [dict get $worst bandwidth_low_mhz]
bench::figure bandwidth_high_mhz [dict get $worst bandwidth_high_mhz]
bench::figure margin_worst_deg [dict get $worst phase_margin_deg]

# jitter estimate at tt from device noise and sensitivities
if {[bench::env corner] eq "tt"} {
    package require shelq::noise
    set small [dict create band [dict get $nominal band] icp_code [dict get $nominal icp_code] \
        ilfd_code [dict get $ilfd code] vctrl [dict get $nominal vctrl] vpreset [dict get $nominal vctrl] \
        vcap [dict get $nominal vctrl] v0 [dict get $nominal vctrl] \
        kvco [dict get $nominal kvco] kvco2 0.0 icp [dict get $nominal params icp_slope]]
    set budget [noise::budget [dict merge [dict get $nominal params] $small]]
    bench::figure jitter_ps [dict get $budget jitter_ps]
}

# relock after 1 ms of standby, at 150 MHz
set wake [dict get $corner wake]
set params [dict get $nominal params]
set vlock [dict get $nominal vctrl]
set droop [dict get $values droop_v]
set droop_line [dict get $wake vctrl_droop_v]
dict set params div_delay [dict get $values div_delay_s]
dict set params ilfd_free [dict get $ilfd ffree]
dict set params ilfd_lock [dict get $ilfd flock]
dict set params vcap [expr {$vlock + $droop}]
dict set params vpreset [expr {$vlock + $droop_line}]
set period [expr {1.0 / [dict get $params fref]}]
set ilfd_period [expr {4 * $period / 32}]

# The clk edges from the wake write to the fall of standby, the divider release and the pump
# enable are taken from the logic itself in Icarus. The path from standby does not pass
# LOCK_ENTRY, so cp_en rises with the release. clk is the reference /2, which rises on a reference
# falling edge, so the first compared reference edge comes half a period after that edge. The
# ILFD phase at release is free, so the first feedback edge comes anywhere in one ILFD period
# after the edge count of the divider deck, and both ends of that span are run.
set cycles [fit::wake_cycles]
set edges [model::wake_edges [file join [bench::dir] wake_sequence]]
if {[dict get $edges wake_cycles] != $cycles} {
    error "model: the wake run counted [dict get $edges wake_cycles] wake cycles, the logic's reset value is $cycles"
}
set clk_period [expr {2 * $period}]
set standby_edges [dict get $edges standby]
set release_edges [dict get $edges release]
set pump_edges [dict get $edges pump]
set divider [dict get $corner divider]
set count [dict get $divider first_count]
set release [expr {$release_edges * $clk_period + [dict get $divider release_s]}]
set lead [expr {0.5 * $period - [dict get $divider release_s]}]
set pump_lead [expr {($release_edges - $pump_edges) * $clk_period}]
set awake [expr {($release_edges - $standby_edges) * $clk_period - [dict get $values wake_s]}]
bench::figure wake_cycles $cycles %d
bench::figure release_edges $release_edges %d
bench::figure pump_edges $pump_edges %d
bench::figure release_us [expr {$release * 1e6}]
bench::figure release_delay_ps [expr {[dict get $divider release_s] * 1e12}]
bench::figure awake_margin_ns [expr {$awake * 1e9}]
bench::figure pump_lead_ns [expr {$pump_lead * 1e9}]
bench::figure first_feedback_count $count %d

# pump wake after cp_en, fitted at this corner
set pump_wake [fit::pump_wake [dict get $values vpreset_v] [dict get $nominal icp_code]]
foreach side {up dn} {
    dict set params pump_wake_$side [dict get $pump_wake $side]
    bench::figure pump_half_${side}_ns [expr {[logic::wake_time [dict get $pump_wake $side] 0.5] * 1e9}]
}
bench::figure pump_wake_cpu_s [dict get $pump_wake cpu_s]

dict set params tstop 2.5e-6
set times {}
set tails {}
foreach {tag phase} {early 0.0 late 0.999} {
    set initial [expr {($phase + $count - 1) * $ilfd_period + [dict get $params div_delay] - $lead}]
    set result [model::relock $params [file join [bench::dir] relock_$tag] $initial 50e-12 $lead $pump_lead]
    bench::figure relock_${tag}_initial_ps [expr {$initial * 1e12}]
    bench::figure relock_${tag}_cpu_s [dict get $result cpu_s]
    bench::figure relock_${tag}_vctrl_end_v [dict get $result vctrl_end]
    lappend tails [top::mean [measure::settled [dict get $result errors] 20]]
    if {[dict get $result relock_s] eq ""} {
        puts "relock_$tag: no relock within [format %.2f [expr {[dict get $params tstop] * 1e6}]] us of the release,\
            phase error [format %.0f [expr {[lindex [dict get $result errors] end] * 1e12}]] ps at the end"
        lappend times {}
        continue
    }
    bench::figure relock_${tag}_loop_us [expr {[dict get $result relock_s] * 1e6}]
    bench::figure relock_${tag}_us [expr {($release + [dict get $result relock_s]) * 1e6}]
    lappend times [expr {$release + [dict get $result relock_s]}]
}

# the model's settled error over the last 20 cycles of each run, beside the pump fit's offset
bench::figure pump_offset_ps [expr {[dict get $nominal slope offset_s] * 1e12}]
set index [lindex [measure::worst [lmap tail $tails {expr {abs($tail)}}] max] 1]
bench::figure model_static_error_ps [expr {[lindex $tails $index] * 1e12}]

# With either run unsettled, or a block still waking at the release, no relock time is
# printed, so the relock row fails as unmeasured.
if {$awake <= 0} {
    puts "relock: the blocks wake [format %.0f [expr {-$awake * 1e9}]] ns after the release"
} elseif {"" ni $times} {
    bench::figure relock_us [expr {[lindex [measure::worst $times max] 0] * 1e6}]
}

bench::figure cpu_s [expr {([clock milliseconds] - $started) / 1000.0}]
