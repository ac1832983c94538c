package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval logic_regs_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

# The gated register port against the ungated one (tests/cases/logic_regs_tb.sv): every ILFD target
# written, then random writes, losses and resets. A change is a list of string map pairs applied
# to shelq_ctrl.sv, each of which must match.

proc logic_regs_test::figures {text} {
    set figures {}
    foreach name {checks writes losses resets mismatches} {
        if {![regexp -line "^$name = (\[0-9\]+)\$" $text -> value]} {
            error "logic_regs: no $name line from the testbench"
        }
        dict set figures $name $value
    }
    return $figures
}

proc logic_regs_test::run {label {changes {}} {sources {}}} {
    variable root
    variable cases
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic_regs: $tool is not installed"
        }
    }
    set dir [tcltest::makeDirectory logic_regs_$label]
    if {![llength $sources]} {
        foreach path [glob -directory [file join $root rtl] *.sv *.svh] {
            file copy -force $path $dir
        }
        set sources [lsort [glob -directory $dir *.sv]]
    }
    set ctrl [file join $dir shelq_ctrl.sv]
    if {[llength $changes]} {
        set in [open $ctrl]
        set text [read $in]
        close $in
        foreach {old new} $changes {
            if {[string first $old $text] < 0} {
                error "logic_regs: shelq_ctrl.sv holds no \"$old\""
            }
            set text [string map [list $old $new] $text]
        }
        set out [open $ctrl w]
        puts -nonewline $out $text
        close $out
    }
    set image [file join $dir regs.vvp]
    if {[catch {exec iverilog -g2012 -I $dir -o $image [file join $cases logic_regs_tb.sv] {*}$sources 2>@1} message]
            && [string match -nocase *error* $message]} {
        error "logic_regs: iverilog failed: [lindex [split [string trim $message] \n] end]"
    }
    if {![file exists $image]} {
        error "logic_regs: iverilog wrote no image"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "logic_regs: vvp failed: [lindex [split [string trim $output] \n] end]"
    }
    return [figures $output]
}

test logic_regs-port-1 {the gated port matches the ungated one at every clk edge} -body {
    set figures [logic_regs_test::run port]
    list [dict get $figures mismatches] [expr {[dict get $figures checks] > 16384}] \
        [expr {[dict get $figures writes] > 1000}] [expr {[dict get $figures losses] > 1000}] \
        [expr {[dict get $figures resets] > 10}]
} -result {0 1 1 1 1}

test logic_regs-port-2 {a gate opened by writes alone misses a loss} -body {
    set figures [logic_regs_test::run writes_only \
        {{we || loss_toggle != loss_seen || !rst_n} {we || !rst_n}}]
    expr {[dict get $figures mismatches] > 0}
} -result 1

test logic_regs-limit-1 {a limit that follows the target a write late fails} -body {
    set figures [logic_regs_test::run late_limit \
        {{acceptance_limit(ilfd_target_next)} {acceptance_limit(ilfd_target)}}]
    expr {[dict get $figures mismatches] > 0}
} -result 1

test logic_regs-limit-2 {a limit twice the rule fails} -body {
    set figures [logic_regs_test::run double_limit {{product >> 20} {product >> 19}}]
    expr {[dict get $figures mismatches] > 0}
} -result 1

test logic_regs-limit-3 {a multiplier one short of exact fails} -body {
    set figures [logic_regs_test::run short_limit {{27'd12583} {27'd12582}}]
    expr {[dict get $figures mismatches] > 0}
} -result 1

test logic_regs-input-1 {a missing source fails} -body {
    logic_regs_test::run missing {} [list [file join $logic_regs_test::cases none.sv]]
} -returnCodes error -match glob -result {logic_regs: *}

test logic_regs-input-2 {a change that matches nothing fails} -body {
    logic_regs_test::run no_match {{no such text} {}}
} -returnCodes error -result {logic_regs: shelq_ctrl.sv holds no "no such text"}

test logic_regs-input-3 {output without its mismatch count fails} -body {
    logic_regs_test::figures "checks = 10\nwrites = 4\nlosses = 2\nresets = 1\n"
} -returnCodes error -result {logic_regs: no mismatches line from the testbench}

test logic_regs-input-4 {a garbled count fails} -body {
    logic_regs_test::figures "checks = 10\nwrites = 4\nlosses = 2\nresets = 1\nmismatches = x1\n"
} -returnCodes error -result {logic_regs: no mismatches line from the testbench}

cleanupTests
