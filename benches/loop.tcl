lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::top
package require shelq::model

set started [clock milliseconds]
set preset [top::preset]
puts "preset_band = [dict get $preset band]"
puts "preset_code = [dict get $preset code]"
bench::figure preset_vctrl_v [dict get $preset vctrl]
bench::figure kvco_mhz_v [expr {[dict get $preset kvco] / 1e6}]

# dividers released 12 ns in, once the vco has started and the ilfd has locked
set release 12e-9
set period [expr {1.0 / $top::fref}]

# the loop from preset, feedback 1 ns behind the reference
set first [top::first_feedback $preset $release]
set refdelay [top::reference_delay $first 1e-9]
set stop [expr {$refdelay + $top::settle}]
set log [bench::ngspice [top::loop_deck loop $preset $release $refdelay $stop]]
bench::figure loop_cpu_s [bench::cpu $log]
set data [measure::read_wrdata [file join [bench::dir] loop.dat]]
set errors [measure::phase_errors [top::edges $data v(ref_clk)] [top::edges $data v(fb_clk)]]
set out [open [file join [bench::dir] phase_error.txt] w]
puts $out [join $errors \n]
close $out
bench::figure initial_error_ps [expr {[lindex $errors 0] * 1e12}]
bench::figure cycles_run [llength $errors]
if {[llength $errors] < 100} {
    error "loop: only [llength $errors] paired reference cycles"
}
set last [measure::settled $errors 20]
bench::figure lock_pp_ps [expr {[measure::peak_to_peak $last] * 1e12}]
bench::figure static_error_ps [expr {[tcl::mathop::+ {*}$last] / 20 * 1e12}]

# active power over the last 20 reference cycles
set times [dict get $data time]
set current [dict get $data i(vsup)]
set from [expr {[lindex $times end] - 20 * $period}]
set charge 0.0
set span 0.0
foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
    if {$t0 < $from} continue
    set charge [expr {$charge + ($i0 + $i1) / 2 * ($t1 - $t0)}]
    set span [expr {$span + $t1 - $t0}]
}
bench::figure active_power_mw [expr {-$charge / $span * [bench::env vdd] * 1e3}]
# the behavioural loop from the same preset, fitted on pump current and vco gain here
set icp [top::pump_current [dict get $preset vctrl]]
bench::figure icp_ua [expr {$icp * 1e6}]
set fitted [dict create icp $icp kvco [dict get $preset kvco] f0 $top::fvco \
    v0 [dict get $preset vctrl] vpreset [dict get $preset vctrl] \
    step [lindex $errors 0] tstop $stop fref $top::fref]
set result [model::run_loop $fitted [file join [bench::dir] model]]
bench::figure step_mismatch_pct [model::step_mismatch [dict get $result errors] $errors]
bench::figure model_cpu_s [dict get $result cpu_s]

bench::figure cpu_s [expr {([clock milliseconds] - $started) / 1000.0}]
