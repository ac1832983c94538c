lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::top
package require shelq::fit
package require shelq::pump
package require shelq::model

set started [clock milliseconds]
set preset [top::sweep_preset]
puts "preset_band = [dict get $preset band]"
puts "preset_code = [dict get $preset code]"
puts "icp_code = [dict get $preset icp_code]"
set curve [dict get $preset curve]

# The dividers are released 8 ns after the start, where the tank and the ILFD have settled
# (the ILFD phase to about 1 ps at tt), and not at 12 ns as in the other whole-deck runs, which
# saves 4 ns of every run.
set release 8e-9

# vctrl in the free whole deck, with C2 below C1 by the varactors' start-up charge
set solved [top::solve_loop_vctrl $preset $curve $release]
set cpu [dict get $solved cpu_s]
set points [dict get $solved points]
set offset [dict get $solved offset_v]
bench::figure start_offset_mv [expr {$offset * 1e3}]
set start [dict merge $preset [dict create vctrl [dict get $solved vctrl] vcap [dict get $solved vcap]]]
set first [dict get $solved first]

set period [expr {1.0 / $top::fref}]
set tolerance 2e-4
set vectors [list v(ref_clk) v(fb_clk) v(vctrl) v(xtop.xpll.xlpf.nc) v(xtop.xpll.vco_p) v(xtop.xpll.vco_n) \
    v(xtop.xpll.ilfd_p) v(xtop.xpll.ilfd_n) v(xtop.xpll.ilfd_clk)]
# The run ends 2 ns after the eleventh reference edge, which leaves room for the last ILFD
# window (moved by up to one ILFD cycle) behind a feedback edge at most 0.3 ns late.
set tail 2e-9

proc cycles_run {tag start first lag} {
    global release period tail vectors
    set delay [top::reference_delay $first $lag]
    set stop [expr {$delay + 10 * $period + $tail}]
    set log [bench::ngspice [top::loop_deck cycles_$tag $start $release $delay $stop $vectors]]
    set data [measure::read_wrdata [file join [bench::dir] cycles_$tag.dat]]
    set fb [lmap t [top::edges $data v(fb_clk)] {if {$t < $release} continue; set t}]
    set ref [top::edges $data v(ref_clk)]
    if {[llength $ref] != 11 || [llength $fb] < 11} {
        error "cycles: [llength $ref] reference and [llength $fb] feedback edges in ten reference cycles"
    }
    return [dict create data $data fb $fb ref $ref stop $stop cpu_s [bench::cpu $log] \
        errors [measure::phase_errors $ref $fb] \
        state [top::start_state $data [expr {$release - 4e-9}] $release]]
}

# The leading start goes first. Its reference edge follows the first feedback edge, so that
# edge does not depend on where the reference lands, and it places the lagging start exactly.
# A start off the target is solved again by a secant step, and a reference placed more than
# 50 ps off by the probe's edge (an ILFD edge at the release) is placed again.
for {set pass 1} {1} {incr pass} {
    set lead [cycles_run lead $start $first -0.3e-9]
    set cpu [expr {$cpu + [dict get $lead cpu_s]}]
    set state [dict get $lead state]
    set miss [expr {[dict get $state f] / $top::fvco - 1}]
    set first [lindex [dict get $lead fb] 0]
    set placed [expr {abs([lindex [dict get $lead errors] 0] + 0.3e-9) <= 50e-12}]
    if {abs($miss) <= $tolerance && $placed} break
    if {$pass == 3} {
        error "cycles: after $pass runs the leading start is still [format %.0f [expr {$miss * 1e6}]] ppm off\
            the target with a first error of [format %.1f [expr {[lindex [dict get $lead errors] 0] * 1e12}]] ps"
    }
    if {abs($miss) > $tolerance} {
        lappend points [dict get $state vctrl_v] [dict get $state f]
        set v [top::secant_vctrl $points $top::fvco]
        dict set start vctrl [expr {$v - $offset}]
        dict set start vcap $v
    }
}
bench::figure solve_offset_ppm [expr {$miss * 1e6}]
bench::figure start_imbalance_mv [expr {[dict get $state imbalance_v] * 1e3}]
bench::figure vctrl_v [dict get $state vctrl_v]
lappend points [dict get $state vctrl_v] [dict get $state f]
set lag [cycles_run lag $start $first 0.3e-9]
set cpu [expr {$cpu + [dict get $lag cpu_s]}]

# counts, errors and the vctrl move of each start
set sign_ok 1
set vco_worst 0
set ilfd_worst 0
foreach tag {lag lead} sense {1 -1} {
    set run [set $tag]
    set data [dict get $run data]
    set fb [dict get $run fb]
    set vco [top::differential_edges $data v(xtop.xpll.vco_p) v(xtop.xpll.vco_n)]
    set ilfd [top::differential_edges $data v(xtop.xpll.ilfd_p) v(xtop.xpll.ilfd_n)]
    set vco_counts [top::cycle_counts $vco $fb]
    set ilfd_counts [top::cycle_counts $ilfd $fb]
    if {[llength $vco_counts] != 10 || [llength $ilfd_counts] != 10} {
        error "cycles: [llength $vco_counts] vco and [llength $ilfd_counts] ilfd windows counted in ten cycles, $tag start"
    }
    puts "vco counts, $tag start: $vco_counts"
    puts "ilfd counts, $tag start: $ilfd_counts"
    set vco_worst [expr {max($vco_worst, [top::count_error $vco_counts 32])}]
    set ilfd_worst [expr {max($ilfd_worst, [top::count_error $ilfd_counts 8])}]

    # a lagging feedback needs a faster vco, so vctrl must rise
    set errors [dict get $run errors]
    set stop [dict get $run stop]
    set late [lmap t $vco {if {$t < $stop - 1e-9} continue; set t}]
    set moved [expr {[top::cycle_mean [dict get $data time] [dict get $data v(vctrl)] $late] \
        - [dict get $run state vctrl_v]}]
    dict set $tag moved $moved
    dict set $tag window [list [lindex $late 0] [lindex $late end]]
    bench::figure vctrl_move_${tag}_mv [expr {$moved * 1e3}]
    bench::figure error_first_${tag}_ps [expr {[lindex $errors 0] * 1e12}]
    bench::figure error_last_${tag}_ps [expr {[lindex $errors end] * 1e12}]
    if {$moved * $sense <= 0 || abs([lindex $errors end]) >= abs([lindex $errors 0])} {
        set sign_ok 0
    }
}
bench::figure vco_count_error $vco_worst %d
bench::figure ilfd_count_error $ilfd_worst %d
bench::figure count_error [expr {max($vco_worst, $ilfd_worst)}] %d
bench::figure sign_ok $sign_ok %d
bench::figure ngspice_cpu_s $cpu

# The model on the same step. The whole deck's own frequencies at the probe and at the start
# give f0 and the local gain, and its own feedback edges the divider delay (the measurement of
# fit::divider_delay, without a deck of its own). The ILFD model runs on a quarter of f0, so
# that it starts locked at no phase offset as the transistors do, with the locking strength
# that the transistor ILFD shows in the same runs.
if {[catch {
    set state [dict get $lead state]
    lassign [lrange $points 0 1] v1 f1
    set v2 [dict get $state vctrl_v]
    set f2 [dict get $state f]
    if {abs($v2 - $v1) < 5e-3} {
        error "the solve points lie [format %.2f [expr {abs($v2 - $v1) * 1e3}]] mV apart, too close for a gain"
    }
    set kvco [expr {($f2 - $f1) / ($v2 - $v1)}]
    bench::figure kvco_mhz_v [expr {$kvco / 1e6}]
    bench::figure kvco_curve_mhz_v [expr {[fit::curve_gain $curve $v2] / 1e6}]
    set data [dict get $lead data]
    set clock [lmap t [top::edges $data v(xtop.xpll.ilfd_clk)] {if {$t < $release} continue; set t}]
    set delay [fit::edge_delay $clock [dict get $lead fb]]
    bench::figure div_delay_ps [expr {$delay * 1e12}]

    set point [dict create fref $top::fref band [dict get $preset band] icp_code [dict get $preset icp_code] \
        vctrl $v2 curve [dict create f0 $f2 v0 $v2 kvco $kvco kvco2 [dict get $curve kvco2]]]
    # Four cycles at no lag, at the start's vctrl and code, give the detector's timing (the run
    # of fit::detector at this operating point) and the charge that centres the slope sweep, so
    # that it needs one pass instead of three.
    set probe [pump::run pump_probe $v2 [dict get $preset icp_code] {0.0 0.0}]
    set detector [pump::pulse_timing {*}[lmap name {ref_rise fb_rise up_rise up_fall dn_rise dn_fall} {
        lrange [dict get $probe $name] end-1 end
    }] [dict get $probe period]]
    foreach key {reset_overlap_s delay_s} {
        measure::number [dict get $detector $key] $key
    }
    bench::figure pfd_overlap_ps [expr {[dict get $detector reset_overlap_s] * 1e12}]
    lassign [pump::dc $v2 [dict get $preset icp_code]] up dn
    set guess [expr {-[lindex [dict get $probe charges] 0] / (($up + $dn) / 2)}]
    set slope [pump::slope $v2 [dict get $preset icp_code] $guess]
    bench::figure pump_offset_ps [expr {[dict get $slope offset_s] * 1e12}]
    set tau [fit::pump_tau $slope [dict get $detector reset_overlap_s]]
    set filter [fit::filter [dict get $preset band] $v2 [dict get $preset icp_code]]

    # the ILFD's pull against its input frequency over both runs gives its locking strength
    set pairs {}
    foreach run [list $lead $lag] {
        set data [dict get $run data]
        lappend pairs {*}[top::ilfd_pull [top::differential_edges $data v(xtop.xpll.vco_p) v(xtop.xpll.vco_n)] \
            [top::differential_edges $data v(xtop.xpll.ilfd_p) v(xtop.xpll.ilfd_n)] $release]
    }
    set flock [top::lock_strength $pairs]
    bench::figure ilfd_lock_mhz [expr {$flock / 1e6}]

    set params [dict merge [fit::loop_at $point $detector $filter $slope $tau] \
        [dict create div_delay $delay ilfd_free [expr {$f2 / 4}] ilfd_lock $flock vcap $v2]]

    set worst {}
    foreach tag {lag lead} {
        set run [set $tag]
        set errors [dict get $run errors]
        set ref0 [lindex [dict get $run ref] 0]
        dict set params step [lindex $errors 0]
        set begin [model::first_reference [dict merge [model::defaults] $params]]
        dict set params tstop [expr {$begin + [dict get $run stop] - $ref0}]
        set dir [file join [bench::dir] model_$tag]
        set result [model::run_loop $params $dir]
        set cpu [expr {$cpu + [dict get $result cpu_s]}]
        set trace [measure::read_wrdata [file join $dir loop_model.dat]]
        lassign [dict get $run window] from to
        set from [expr {$from - $ref0 + $begin}]
        set to [expr {$to - $ref0 + $begin}]
        set moved [expr {[top::integral [dict get $trace time] [dict get $trace v(vctrl)] $from $to] / ($to - $from) - $v2}]
        set mismatch [model::step_mismatch [dict get $result errors] $errors]
        puts "model errors, $tag start: [lmap e [dict get $result errors] {format %.1f [expr {$e * 1e12}]}]"
        puts "transistor errors, $tag start: [lmap e $errors {format %.1f [expr {$e * 1e12}]}]"
        bench::figure model_vctrl_move_${tag}_mv [expr {$moved * 1e3}]
        bench::figure step_mismatch_${tag}_pct $mismatch
        lappend worst $tag $mismatch
    }
    bench::figure step_mismatch_pct [dict get [top::worst_start $worst] value]
} message]} {
    puts stderr "cycles: no model comparison: $message"
}
bench::figure cpu_s [expr {([clock milliseconds] - $started) / 1000.0}]
