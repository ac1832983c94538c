lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::top
package require shelq::model

# loop figures of the model fitted at this corner, at the band chosen at each reference end
foreach fref {147.5e6 152.5e6} {
    set target [expr {32 * $fref}]
    lassign [top::choose_band $target] band
    lassign [top::solve_vctrl $band $target] vctrl kvco
    set icp [top::pump_current $vctrl]
    set filter [top::filter_fit $band $vctrl]
    set params [dict merge [model::defaults] $filter [dict create icp $icp kvco $kvco fref $fref]]
    set figures [model::loop_figures $params]
    set tag [format %.1f [expr {$fref / 1e6}]]
    puts "fref_mhz = $tag"
    bench::figure icp_ua [expr {$icp * 1e6}]
    bench::figure kvco_mhz_v [expr {$kvco / 1e6}]
    bench::figure r_kohm [expr {[dict get $filter r] / 1e3}]
    bench::figure c1_pf [expr {[dict get $filter c1] * 1e12}]
    bench::figure c2_pf [expr {[dict get $filter c2] * 1e12}]
    bench::figure bandwidth_mhz [dict get $figures bandwidth_mhz]
    bench::figure phase_margin_deg [dict get $figures phase_margin_deg]
}
