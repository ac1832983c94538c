package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval flow_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $flow_test::root scripts lib]
package require shelq::flow

proc flow_test::case {name} {
    variable cases
    return [flow::report [file join $cases $name]]
}

# routing violations

test flow-drc-1 {three violations, one entry each} -body {
    flow::drc_count [flow_test::case flow_drc.rpt]
} -result 3

test flow-drc-2 {an empty report is a clean route} -body {
    flow::drc_count ""
} -result 0

test flow-drc-3 {a garbled entry fails} -body {
    flow::drc_count [flow_test::case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed line*}

test flow-drc-4 {a missing report fails} -body {
    flow::report [file join $flow_test::cases flow_none.rpt]
} -returnCodes error -match glob -result {*no report*}

test flow-route-1 {the last DRC count and the last antenna check win} -body {
    flow::route_log [flow_test::case flow_route.log]
} -result {2 2}

test flow-route-2 {a log without the pin check fails} -body {
    flow::route_log [flow_test::case flow_route_no_antenna.log]
} -returnCodes error -match glob -result {*no antenna check*}

test flow-route-3 {a log cut before the end fails} -body {
    flow::route_log [flow_test::case flow_route_unfinished.log]
} -returnCodes error -match glob -result {*does not end*}

test flow-route-4 {a log without a DRC count fails} -body {
    flow::route_log "\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -match glob -result {*no violation count*}

# slack

test flow-slack-1 {worst setup is the negative clk path} -body {
    flow::worst [flow::paths [flow_test::case flow_timing.rpt]] max {clk cnt_clk}
} -result -0.7510

test flow-slack-2 {worst hold is the negative clk path, not the first one} -body {
    flow::worst [flow::paths [flow_test::case flow_timing.rpt]] min {clk cnt_clk}
} -result -0.0415

test flow-slack-3 {the same worst with the paths in the other order} -body {
    set paths [flow::paths [flow_test::case flow_timing_reversed.rpt]]
    list [flow::worst $paths max {clk cnt_clk}] [flow::worst $paths min {clk cnt_clk}]
} -result {-0.7510 -0.0415}

test flow-slack-4 {worst of each group} -body {
    flow::worst_by_group [flow::paths [flow_test::case flow_timing_reversed.rpt]] min
} -result {clk -0.0415 cnt_clk 0.3120 asynchronous 0.0980}

test flow-slack-5 {a clock without a path fails} -body {
    flow::worst [flow::paths [flow_test::case flow_timing.rpt]] max {clk cnt_clk ref_clk}
} -returnCodes error -match glob -result {*clock ref_clk*}

test flow-slack-6 {a garbled slack fails} -body {
    flow::paths [flow_test::case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed slack line*}

test flow-slack-7 {a path without its slack fails} -body {
    flow::paths [flow_test::case flow_timing_no_slack.rpt]
} -returnCodes error -match glob -result {*has no slack*}

test flow-slack-8 {a report without paths fails} -body {
    flow::paths "corner fast\nNo paths found.\n"
} -returnCodes error -match glob -result {*no path*}

test flow-slack-9 {a negative slack marked as met fails} -body {
    flow::paths "Path Group: clk\nPath Type: max\n  -0.2000   slack (MET)\n"
} -returnCodes error -match glob -result {*marked MET*}

test flow-setup-1 {a silent check_setup passes} -body {
    flow::setup_clean [flow_test::case flow_timing.rpt]
} -result 1

test flow-setup-2 {an unconstrained endpoint fails} -body {
    flow::setup_clean [flow_test::case flow_timing_unconstrained.rpt]
} -returnCodes error -match glob -result {*unconstrained endpoint*}

test flow-setup-3 {a report without check_setup fails} -body {
    flow::setup_clean [flow_test::case flow_power.rpt]
} -returnCodes error -match glob -result {*no check_setup*}

# derate

test flow-derate-1 {5 % from the applied derates} -body {
    format %.2f [flow::derate_pct [flow_test::case flow_timing.rpt]]
} -result 5.00

test flow-derate-2 {the smaller side wins, in both orders} -body {
    list [format %.2f [flow::derate_pct "applied: set_timing_derate -early 0.9750\napplied: set_timing_derate -late 1.0500\n"]] \
        [format %.2f [flow::derate_pct "applied: set_timing_derate -late 1.0200\napplied: set_timing_derate -early 0.9500\n"]]
} -result {2.50 2.00}

test flow-derate-3 {a derate on cells alone fails} -body {
    flow::derate_pct "applied: set_timing_derate -cell_delay -early 0.9500\napplied: set_timing_derate -late 1.0500\n"
} -returnCodes error -match glob -result {*unparsed derate*}

test flow-derate-4 {no early derate fails} -body {
    flow::derate_pct "applied: set_timing_derate -late 1.0500\n"
} -returnCodes error -match glob -result {*no early and late derate*}

test flow-derate-5 {no derate line fails} -body {
    flow::derate_pct [flow_test::case flow_power.rpt]
} -returnCodes error -match glob -result {*no early and late derate*}

# power

test flow-power-1 {the Total row in milliwatts} -body {
    format %.4f [flow::power_mw [flow_test::case flow_power.rpt]]
} -result 0.7928

test flow-power-2 {a garbled Total row fails} -body {
    flow::power_mw [flow_test::case flow_power_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed Total row*}

test flow-power-3 {a report without its table fails} -body {
    flow::power_mw [flow_test::case flow_timing.rpt]
} -returnCodes error -match glob -result {*no table*}

cleanupTests
