lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::top

# ten reference cycles on transistors, started in lock, then with either sign of error
set preset [top::preset]
set release 12e-9
set period [expr {1.0 / $top::fref}]
set stop [expr {$release + 11 * $period}]
set vectors {v(ref_clk) v(fb_clk) v(vctrl) v(xtop.xpll.vco_p) v(xtop.xpll.vco_n)}

# vco cycles in each feedback cycle
set first [top::first_feedback $preset $release]
set delay [top::reference_delay $first 0]
bench::ngspice [top::loop_deck cycles_lock $preset $release $delay $stop $vectors]
set data [measure::read_wrdata [file join [bench::dir] cycles_lock.dat]]
set diff [lmap p [dict get $data v(xtop.xpll.vco_p)] n [dict get $data v(xtop.xpll.vco_n)] {expr {$p - $n}}]
set vco [measure::crossings [dict get $data time] $diff 0 rise]
set fb [top::edges $data v(fb_clk)]
set fb [lmap t $fb {if {$t < $release} continue; set t}]
if {[llength $fb] < 11} {
    error "cycles: only [llength $fb] feedback edges in ten reference cycles"
}
set worst 0
foreach start [lrange $fb 0 end-1] end [lrange $fb 1 end] {
    set count [llength [lmap t $vco {if {$t < $start || $t >= $end} continue; set t}]]
    set worst [expr {max($worst, abs($count - 32))}]
}
bench::figure count_error $worst %d
bench::figure feedback_cycles [expr {[llength $fb] - 1}] %d

# a lagging and a leading feedback must each move vctrl the way that cancels them
set sign_ok 1
foreach {tag lag} {lag 0.3e-9 lead -0.3e-9} {
    set delay [top::reference_delay $first $lag]
    bench::ngspice [top::loop_deck cycles_$tag $preset $release $delay $stop {v(ref_clk) v(fb_clk) v(vctrl)}]
    set data [measure::read_wrdata [file join [bench::dir] cycles_$tag.dat]]
    set errors [measure::phase_errors [top::edges $data v(ref_clk)] [top::edges $data v(fb_clk)]]
    set vctrl [dict get $data v(vctrl)]
    set moved [expr {[lindex $vctrl end] - [dict get $preset vctrl]}]
    bench::figure vctrl_move_${tag}_mv [expr {$moved * 1e3}]
    bench::figure error_first_${tag}_ps [expr {[lindex $errors 0] * 1e12}]
    bench::figure error_last_${tag}_ps [expr {[lindex $errors end] * 1e12}]
    # a lagging feedback needs a faster vco
    if {$moved * $lag * [dict get $preset kvco] <= 0 || abs([lindex $errors end]) >= abs([lindex $errors 0])} {
        set sign_ok 0
    }
}
bench::figure sign_ok $sign_ok %d
