# shelq_ctrl through the stock OpenROAD flow: routing violations, slack at the slow and fast
# Liberty with the 5 % derate, and the routed logic's power locked and in standby
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root scripts lib]
package require shelq::bench
package require shelq::flow

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    set ::env(SIGNOFF_DIR) [file join $root build logic_flow]
}
set work [file join [bench::dir] flow]
if {[catch {exec tclsh [file join $root scripts logic_flow.tcl] $work >@ stdout 2>@ stderr}]} {
    puts stderr "logic_flow: the flow script failed"
    exit 1
}
set reports [file join $work reports]

# Power activities (flow/power.tcl), typical Liberty, clk and cnt_clk at 76.25 MHz from the
# 152.5 MHz reference. The register port's gated clock opens only for a write or a new loss, so it
# is stopped in both modes. Locked: clk, the gated sequencer clock and cnt_clk run, the sequencer
# timer counts and every other register and input holds. Standby: clk runs only to the two clock
# gates, the sequencer clock and cnt_clk stop, and nothing else switches.

if {[catch {
    set drc [flow::drc_count [flow::report [file join $reports 5_route_drc.rpt]]]
    lassign [flow::route_log [flow::report [file join $reports 5_2_route.log]]] logged antennas
    if {$logged != $drc} {
        error "the router logged $logged violations and its report holds $drc"
    }

    set derates {}
    foreach corner {slow fast} {
        set text [flow::report [file join $reports timing_$corner.rpt]]
        flow::setup_clean $text
        set paths [flow::paths $text]
        lappend derates [flow::derate_pct $text]
        foreach {check type} {setup max hold min} {
            dict for {group slack} [flow::worst_by_group $paths $type] {
                puts "$corner $check $group: $slack ns"
            }
            set worst($check,$corner) [flow::worst $paths $type {clk cnt_clk}]
        }
    }

    set active [flow::power_mw [flow::report [file join $reports power_active.rpt]]]
    set standby [flow::power_mw [flow::report [file join $reports power_standby.rpt]]]
} message]} {
    puts stderr "logic_flow: $message"
    exit 1
}

puts "drc violations: $drc, antenna violations: $antennas"
bench::figure route_violations [expr {$drc + $antennas}] %d
bench::figure derate_pct [tcl::mathfunc::min {*}$derates] %.2f
bench::figure setup_slack_slow_ns $worst(setup,slow) %.4f
bench::figure hold_slack_slow_ns $worst(hold,slow) %.4f
bench::figure setup_slack_fast_ns $worst(setup,fast) %.4f
bench::figure hold_slack_fast_ns $worst(hold,fast) %.4f
bench::figure power_active_mw $active %.4f
bench::figure power_standby_mw $standby %.4f
