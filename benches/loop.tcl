lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::top
package require shelq::model
package require shelq::fit
package require shelq::pump

set started [clock milliseconds]
set period [expr {1.0 / $top::fref}]
set step 1e-9

# preset as calibration leaves it
set preset [top::preset]
puts "preset_band = [dict get $preset band]"
puts "preset_code = [dict get $preset code]"
puts "icp_code = [dict get $preset icp_code]"
bench::figure ilfd_offset_pct [dict get $preset ilfd_offset_pct]
bench::figure preset_vctrl_v [dict get $preset vctrl]
bench::figure kvco_mhz_v [expr {[dict get $preset kvco] / 1e6}]
dict set preset cvar [top::varactor_load [dict get $preset band] [dict get $preset code] [dict get $preset vctrl]]
bench::figure varactor_ff [expr {[dict get $preset cvar] * 1e15}]

# divider delay at the corner, for the behavioural feedback of the settling run
set behaviour [dict create div_delay [dict get [fit::divider_delay [dict get $preset code]] delay_s]]
bench::figure div_delay_ps [expr {[dict get $behaviour div_delay] * 1e12}]

# Settling run. The whole transistor loop at 50 steps a vco cycle would take well over 30
# minutes to settle (bench loop_pilot), so the oscillator and dividers are behavioural here.
set release 20e-9
top::settling_run settle_probe $preset $behaviour $release [expr {$release + 0.5 * $period}] [expr {$release + 8e-9}]
set data [measure::read_wrdata [file join [bench::dir] settle_probe.dat]]
set fb [lmap t [top::settling_edges $data v(fb_clk)] {if {$t < $release} continue; set t}]
if {![llength $fb]} {
    error "loop: no feedback edge after the release in the settling probe"
}
set refdelay [top::reference_delay [lindex $fb 0] $step]
set stop [expr {$refdelay + $top::settling_span}]
set log [top::settling_run loop $preset $behaviour $release $refdelay $stop]
bench::figure settling_cpu_s [bench::cpu $log]
bench::figure settling_points [bench::accepted $log] %d
set data [measure::read_wrdata [file join [bench::dir] loop.dat]]
set errors [measure::phase_errors [top::settling_edges $data v(ref_clk)] [top::settling_edges $data v(fb_clk)]]
set out [open [file join [bench::dir] phase_error.txt] w]
puts $out [join $errors \n]
close $out
bench::figure initial_error_ps [expr {[lindex $errors 0] * 1e12}]
bench::figure cycles_run [llength $errors] %d
set tail [top::tail $errors]
set at [top::settled_at $errors]
bench::figure settle_cycle $at %d
bench::figure drift_ps_cycle [expr {[dict get $tail drift] * 1e12}]
bench::figure mean_shift_ps [expr {([dict get $tail mean] - [dict get $tail mean_before]) * 1e12}]
bench::figure lock_pp_ps [expr {[dict get $tail pp] * 1e12}]
bench::figure static_error_ps [expr {[dict get $tail mean] * 1e12}]
bench::figure even_odd_ps [expr {[dict get $tail even_odd] * 1e12}]
bench::figure vctrl_end_v [lindex [dict get $data v(vctrl)] end]

# The pump bench's static offset at the settled vctrl, beside the loop's own. The sweep starts
# about the loop's offset, which saves a sweep when both lie far from zero.
if {[catch {
    set slope [pump::slope [lindex [dict get $data v(vctrl)] end] [dict get $preset icp_code] [dict get $tail mean]]
    bench::figure pump_offset_ps [expr {[dict get $slope offset_s] * 1e12}]
    bench::figure icp_eff_ua [expr {[dict get $slope icp_eff_a] * 1e6}]
} message]} {
    puts stderr "loop: no pump offset: $message"
}

# The model from the same preset and step, against the settling run on the same cycles. It
# reuses the preset's curve and the divider delay, and takes its pump from the loaded charge
# slope at the preset (vctrl on the filter, fb_clk from the last /2), as the model bench does,
# because the pump bench's held vctrl puts its offset about twice the loop's at ss. Its ILFD
# runs free at a quarter of the target, so it holds lock at no phase offset like the divider of
# the settling run. A failure here leaves the lock and power figures standing and
# step_mismatch_pct unmeasured, so that row fails on its own.
if {[catch {
    set loaded [fit::pump_loaded [dict get $preset vctrl] [dict get $preset icp_code] [dict get $preset cvar]]
    bench::figure loaded_offset_ps [expr {[dict get $loaded offset_s] * 1e12}]
    bench::figure loaded_icp_ua [expr {[dict get $loaded icp_eff_a] * 1e6}]
    set curve [dict create f0 [dict get $preset f0] v0 [dict get $preset v0] \
        kvco [dict get $preset kvco] kvco2 [dict get $preset kvco2]]
    set point [dict create fref $top::fref band [dict get $preset band] curve $curve \
        vctrl [dict get $preset vctrl] icp_code [dict get $preset icp_code]]
    set detector [fit::detector]
    set filter [fit::filter [dict get $preset band] [dict get $preset vctrl] [dict get $preset icp_code]]
    set params [dict merge [fit::loop_at $point $detector $filter $loaded 0] $behaviour \
        [dict create step $step tstop [expr {$top::settling_span + 2 * $period}] \
        vpreset [dict get $preset vctrl] ilfd_free [expr {$top::fvco / 4}]]]
    set model [model::run_loop $params [file join [bench::dir] model]]
    bench::figure model_cpu_s [dict get $model cpu_s]
    bench::figure model_settle_cycle [top::settled_at [dict get $model errors]] %d
    bench::figure model_static_error_ps [expr {[top::mean [lrange [dict get $model errors] end-19 end]] * 1e12}]
    bench::figure step_mismatch_pct [model::step_mismatch [dict get $model errors] $errors]
} message]} {
    puts stderr "loop: no model comparison: $message"
}

# Active power of the whole transistor deck over two reference cycles in lock, the period
# after which every clock of the deck repeats
set first [top::first_feedback $preset $top::release]
set delay [top::reference_delay $first 0]
set stop [expr {$delay + 2.2 * $period}]
set log [bench::ngspice [top::loop_deck power $preset $top::release $delay $stop {v(ref_clk) i(vsup)}]]
bench::figure power_cpu_s [bench::cpu $log]
set data [measure::read_wrdata [file join [bench::dir] power.dat]]
set from [lindex [top::edges $data v(ref_clk)] 0]
set to [expr {$from + 2 * $period}]
set charge [top::integral [dict get $data time] [dict get $data i(vsup)] $from $to]
bench::figure active_power_mw [expr {-$charge / ($to - $from) * [bench::env vdd] * 1e3}]

bench::figure cpu_s [expr {([clock milliseconds] - $started) / 1000.0}]

# Settled means a least-squares slope under 0.1 ps a cycle over the 80 cycles to each cycle
# (top::settled_at), and it must hold over at least the last ten cycles of the run.
if {$at < 0 || $at > [llength $errors] - 10} {
    error "loop: the settling run has not held its settling criterion over its last ten cycles"
}
