package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval crossings_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
source [file join $crossings_test::root scripts crossings.tcl]

# a wrapper run with the given environment, its exit status and the first line it printed
proc crossings_test::wrapper {script environment} {
    variable root
    # keys only, because unsetting the whole env array unlinks it from the environment
    set keys {CROSSING_BANDS CROSSING_DRIVE SIGNOFF_CORNER}
    set saved {}
    foreach key $keys {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        unset -nocomplain ::env($key)
    }
    set ::env(SIGNOFF_CORNER) ss_cold
    dict for {key value} $environment {
        set ::env($key) $value
    }
    set status [catch {exec tclsh [file join $root crossings $script] 2>@1} output]
    foreach key $keys {
        unset -nocomplain ::env($key)
    }
    dict for {key value} $saved {
        set ::env($key) $value
    }
    return [list $status [lindex [split $output \n] 0]]
}

# figures of a run

test crossings-figures-1 {numbers of a bench log, other lines skipped} -body {
    set values [figures [file join $crossings_test::cases crossings_command.log]]
    list [dict get $values swing_min_v] [dict get $values r_out_ohm] [dict get $values x_out_ohm] \
        [dict exists $values status] [dict size $values]
} -result {0.3306 758.2 -239.2 0 9}

test crossings-figures-2 {the drive in the order the core bench reads it} -body {
    pick [figures [file join $crossings_test::cases crossings_command.log]] {swing_min_v common_v rest_v r_out_ohm} run
} -result {0.3306 1.236 1.246 758.2}

test crossings-figures-3 {the two chosen bands, low target first} -body {
    pick [figures [file join $crossings_test::cases crossings_command.log]] {band_4p72 band_4p88} run
} -result {3 1}

test crossings-figures-4 {a figure the run did not print} -body {
    pick [figures [file join $crossings_test::cases crossings_command.log]] {band_4p72 band_4p80} run
} -returnCodes error -result {crossings: run printed no band_4p80}

test crossings-figures-5 {a value that is no number is no figure} -body {
    pick [figures [file join $crossings_test::cases crossings_command.log]] {status} run
} -returnCodes error -result {crossings: run printed no status}

test crossings-figures-6 {a missing log} -body {
    figures [file join $crossings_test::cases no_such_command.log]
} -returnCodes error -match glob -result {crossings: *no_such_command.log is missing}

# the wrappers refuse a missing or garbled input before any simulation

test crossings-wrapper-1 {drive bench with no bands} -body {
    crossings_test::wrapper inj_drive.tcl {}
} -result {1 {crossing_drive: CROSSING_BANDS must hold the two bands that vco_bank chose at ss_cold}}

test crossings-wrapper-2 {drive bench with one band} -body {
    crossings_test::wrapper inj_drive.tcl {CROSSING_BANDS 3}
} -result {1 {crossing_drive: CROSSING_BANDS must hold the two bands that vco_bank chose at ss_cold}}

test crossings-wrapper-3 {drive bench with a band out of the bank} -body {
    crossings_test::wrapper inj_drive.tcl {CROSSING_BANDS {3 16}}
} -result {1 {crossing_drive: 16 is no band}}

test crossings-wrapper-4 {core bench with a key missing} -body {
    crossings_test::wrapper ilfd_core.tcl {CROSSING_DRIVE {amplitude 0.33 common 1.2 rest 1.2}}
} -result {1 {ilfd_core: CROSSING_DRIVE must hold amplitude, common, rest, resistance of the drive at ss_cold}}

test crossings-wrapper-5 {core bench with a negative resistance} -body {
    crossings_test::wrapper ilfd_core.tcl {CROSSING_DRIVE {amplitude 0.33 common 1.2 rest 1.2 resistance -758}}
} -result {1 {ilfd_core: drive resistance -758 is not a positive number}}

test crossings-wrapper-6 {core bench with a garbled swing} -body {
    crossings_test::wrapper ilfd_core.tcl {CROSSING_DRIVE {amplitude 0.3x common 1.2 rest 1.2 resistance 758}}
} -result {1 {ilfd_core: drive amplitude 0.3x is not a positive number}}

# names on the command line

test crossings-names-1 {a name that is neither a crossing nor a bench} -body {
    list [catch {exec tclsh [file join $crossings_test::root scripts crossings.tcl] nokit 2>@1} output] \
        [string match "crossings: nokit is neither a crossing*" $output]
} -result {1 1}

cleanupTests
