package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval logic_rules_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $logic_rules_test::root scripts lib]
package require shelq::logic

# band search at a 1024-cycle window, steps of 4 to 16 counts

test logic_rules-band-1 {target below the run, within its largest step but not its last} -body {
    # steps 13, 7 and 5, the last band 11 counts above the target
    logic::choose_band {1060 1047 1040 1035} 1024 1024
} -result 3

test logic_rules-band-2 {target above the run, its first band after pulled bands} -body {
    # bands 0 to 2 rise, the run is bands 2 to 4 with steps 4 and 13, the target 9 above band 2
    logic::choose_band {1000 1005 1015 1011 998 1004} 1024 1024
} -result 2

test logic_rules-band-3 {one count beyond the largest step fails, exactly one step is accepted} -body {
    list [logic::choose_band {1060 1047 1040 1035} 1022 1024] \
        [catch {logic::choose_band {1060 1047 1040 1035} 1021 1024} message] $message \
        [logic::choose_band {1011 1007 998} 1020 1024] \
        [catch {logic::choose_band {1011 1007 998} 1021 1024}]
} -result {3 1 {logic: no locked run of bands brackets the target} 0 1}

test logic_rules-band-4 {above the run by more than its largest step fails} -body {
    logic::choose_band {1015 1011 998 1004} 1030 1024
} -returnCodes error -result {logic: no locked run of bands brackets the target}

test logic_rules-band-5 {a later bracket wins over a nearer end band} -body {
    # band 1 ends its run 1 count above the target, band 4 is 3 counts above it inside a bracket
    logic::choose_band {1040 1025 1050 1035 1027 1019} 1024 1024
} -result 4

test logic_rules-band-6 {an earlier bracket wins over a nearer end band} -body {
    logic::choose_band {1050 1035 1027 1019 1040 1025} 1024 1024
} -result 2

test logic_rules-band-7 {single bands have no step, so no end band} -body {
    # falling by 30 counts a band, more than a run allows, and rising single bands
    list [catch {logic::choose_band {1090 1060 1030} 1024 1024}] \
        [catch {logic::choose_band {1020 1040 1060} 1024 1024}] \
        [catch {logic::choose_band {1030 {} 1020 {} 1050} 1024 1024}]
} -result {1 1 1}

test logic_rules-band-8 {the nearer of two end bands, a lower end first} -body {
    list [logic::choose_band {1040 1030 {} 1020 1010} 1024 1024] \
        [logic::choose_band {1040 1028 {} 1018 1008} 1024 1024]
} -result {3 1}

test logic_rules-band-9 {the nearer of two end bands, an upper end first} -body {
    list [logic::choose_band {1018 1008 {} 1040 1028} 1024 1024] \
        [logic::choose_band {1020 1010 {} 1040 1030} 1024 1024]
} -result {4 0}

test logic_rules-band-10 {equal end errors keep the earlier run} -body {
    list [logic::choose_band {1020 1010 {} 1040 1028} 1024 1024] \
        [logic::choose_band {1040 1028 {} 1020 1010} 1024 1024]
} -result {0 1}

test logic_rules-band-11 {a run that goes on to bracket is not cut at a band short of the target} -body {
    # band 3 lies 6 counts above the target, then band 4 brackets it 4 below
    logic::choose_band {1060 1050 1040 1030 1020} 1024 1024
} -result 4

test logic_rules-band-12 {the reference ends of the ILFD window} -body {
    # at 147.5 MHz bands 1 to 3 lock (4.87 to 4.75 GHz) and band 4 at 4.69 GHz is free,
    # at 152.5 MHz bands 1 to 3 lock and band 0 at 4.93 GHz is free
    list [logic::choose_band {1041 1057 1044 1031 1041 1041} 1024 1024] \
        [logic::choose_band {1007 1022 1009 997 1007 1007} 1024 1024]
} -result {3 1}

test logic_rules-band-13 {a garbled count or window fails} -body {
    list [catch {logic::choose_band {1040 10x2 1024} 1024 1024} message] $message \
        [catch {logic::choose_band {1040 1032 1024} 1024 {}} message] $message
} -match glob -result {1 {*not a number*} 1 {*not a number*}}

# the count domain's clear must come straight from a flop, so that it cannot glitch

proc logic_rules_test::clear_driver {top files nets} {
    variable root
    if {[auto_execok yosys] eq ""} {
        error "logic_rules: yosys is not installed"
    }
    set wires [lmap net $nets {string cat w: $net}]
    set script [join [list \
        "read_slang -I [file join $root rtl] $files" \
        "synth -top $top" \
        "select -set clear $wires" \
        "select -set drivers @clear %ci1 @clear %d" \
        "select -assert-count 1 @drivers" \
        "select -assert-count 1 @drivers t:\$_DFF* %i"] "; "]
    if {[catch {exec yosys -q -p $script 2>@1} message]} {
        set reason [lsearch -inline -glob [split $message \n] *ERROR*]
        if {$reason eq ""} {
            set reason [lindex [split [string trim $message] \n] end]
        }
        error "logic_rules: $top: $reason"
    }
    return flop
}

test logic_rules-clear-1 {count_clear of shelq_ctrl is driven by one flop} -body {
    set rtl [file join $logic_rules_test::root rtl]
    logic_rules_test::clear_driver shelq_ctrl \
        [lmap name {shelq_count shelq_clock_gate shelq_seq shelq_ctrl} {file join $rtl $name.sv}] \
        {count_clear sequencer.count_clear counter.clear}
} -result flop

test logic_rules-clear-2 {a clear decoded from a phase register fails the check} -body {
    logic_rules_test::clear_driver logic_directed_decoded_clear \
        [file join $logic_rules_test::cases logic_directed_decoded_clear.sv] count_clear
} -returnCodes error -match glob -result {*Assertion failed*}

test logic_rules-clear-3 {a missing source fails the check} -body {
    logic_rules_test::clear_driver shelq_ctrl [file join $logic_rules_test::cases none.sv] count_clear
} -returnCodes error -match glob -result {logic_rules: shelq_ctrl: *}

# the directed bench by name

proc logic_rules_test::directed {args} {
    variable root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [tcltest::makeDirectory logic_directed]
    set status [catch {exec tclsh [file join $root benches logic_directed.tcl] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output]
}

test logic_rules-directed-1 {one named test runs alone and gives the figures} -body {
    lassign [logic_rules_test::directed count_clear_glitch] status output
    list $status [lsearch -all -inline -regexp [split $output \n] {^(pass|miss|failures|tests)}]
} -result {0 {{pass count_clear_glitch} {failures = 0} {tests = 1}}}

test logic_rules-directed-2 {a misspelled test fails instead of running nothing} -body {
    lassign [logic_rules_test::directed count_clear_glich] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {logic_directed: no test count_clear_glich}}

cleanupTests
