package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ilfd_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path [file join $ilfd_test::root scripts lib]
package require shelq::ilfd

# free-running frequencies stand in for the runs, so calibration reads them from the cache
proc ilfd_test::codes {frequencies} {
    array unset ::ilfd::free
    set code 0
    foreach frequency $frequencies {
        set ::ilfd::free($code) $frequency
        incr code
    }
}

proc ilfd_test::grid {period count jitter} {
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {1e-9 + $i * $period + ($i % 2 ? $jitter : 0)}]
    }
    return $edges
}

test ilfd-1.1 {count of ilfd / 16 over 1024 cycles of ref / 2} -body {
    format %.2f [ilfd::count 1.2e9 147.5e6]
} -result 1041.36

test ilfd-1.2 {target counts at both reference ends for 1.2 GHz} -setup {
    set saved $ilfd::target_hz
    set ilfd::target_hz 1.2e9
} -body {
    list [ilfd::target_count 147.5e6] [ilfd::target_count 152.5e6]
} -cleanup {
    set ilfd::target_hz $saved
} -result {1041 1007}

test ilfd-2.1 {least error wins, nearer code above} -setup {
    set saved $ilfd::target_hz
    set ilfd::target_hz 1.2e9
    ilfd_test::codes {1.26e9 1.24e9 1.222e9 1.204e9 1.193e9 1.17e9 1.15e9 1.13e9}
} -body {
    dict get [ilfd::calibrate 150e6] code
} -cleanup {
    set ilfd::target_hz $saved
} -result 3

test ilfd-2.2 {least error wins, nearer code below} -setup {
    set saved $ilfd::target_hz
    set ilfd::target_hz 1.2e9
    ilfd_test::codes {1.26e9 1.24e9 1.222e9 1.207e9 1.196e9 1.17e9 1.15e9 1.13e9}
} -body {
    dict get [ilfd::calibrate 150e6] code
} -cleanup {
    set ilfd::target_hz $saved
} -result 4

test ilfd-2.3 {offset carries its sign} -setup {
    set saved $ilfd::target_hz
    set ilfd::target_hz 1.2e9
    ilfd_test::codes {1.26e9 1.24e9 1.222e9 1.21e9 1.19e9 1.17e9 1.15e9 1.13e9}
} -body {
    format %.2f [dict get [ilfd::calibrate 150e6] offset_pct]
} -cleanup {
    set ilfd::target_hz $saved
} -result 0.83

test ilfd-2.4 {best code 1.5 % off fails as cal_fail would} -setup {
    set saved $ilfd::target_hz
    set ilfd::target_hz 1.2e9
    ilfd_test::codes {1.30e9 1.29e9 1.28e9 1.27e9 1.26e9 1.25e9 1.24e9 1.218e9}
} -body {
    ilfd::calibrate 150e6
} -cleanup {
    set ilfd::target_hz $saved
} -returnCodes error -match glob -result {*no ILFD code within 1.2 %*}

test ilfd-2.5 {garbled free-running frequency fails} -setup {
    ilfd_test::codes {1.26e9 1.24e9 1.222e9 fast 1.19e9 1.17e9 1.15e9 1.13e9}
} -body {
    ilfd::calibrate 150e6
} -returnCodes error -result {*} -match glob

test ilfd-3.1 {edges on the grid with small jitter are locked} -body {
    ilfd::bounded [ilfd_test::grid 833.3e-12 96 20e-12] 833.3e-12 80e-9
} -result 1

test ilfd-3.2 {edges 0.5 % slow slip half a cycle and are not locked} -body {
    ilfd::bounded [ilfd_test::grid 837.5e-12 96 0] 833.3e-12 80e-9
} -result 0

test ilfd-3.3 {edges 0.5 % fast are not locked either} -body {
    ilfd::bounded [ilfd_test::grid 829.1e-12 96 0] 833.3e-12 80e-9
} -result 0

test ilfd-3.4 {a short record is not locked} -body {
    ilfd::bounded [ilfd_test::grid 833.3e-12 20 0] 833.3e-12 80e-9
} -result 0

test ilfd-3.5 {one missing edge is a slip} -body {
    set edges [ilfd_test::grid 833.3e-12 96 0]
    ilfd::bounded [lreplace $edges 50 50] 833.3e-12 80e-9
} -result 0

# Adler's phase in slips, integrated by RK4, and divided-clock edges that carry it
proc ilfd_test::adler_slips {detuning half stop step} {
    set pi [expr {acos(-1)}]
    set phase 0.0
    set times {}
    set slips {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend slips [expr {$phase / (2 * $pi)}]
        set k1 [expr {2 * $pi * ($detuning - $half * sin($phase))}]
        set k2 [expr {2 * $pi * ($detuning - $half * sin($phase + $step * $k1 / 2))}]
        set k3 [expr {2 * $pi * ($detuning - $half * sin($phase + $step * $k2 / 2))}]
        set k4 [expr {2 * $pi * ($detuning - $half * sin($phase + $step * $k3))}]
        set phase [expr {$phase + $step * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6}]
    }
    return [list $times $slips]
}

proc ilfd_test::adler_edges {fin detuning half stop} {
    set period [expr {4.0 / $fin}]
    lassign [ilfd_test::adler_slips $detuning $half $stop [expr {$period / 8}]] times slips
    set edges {}
    foreach time $times slip $slips index [lsearch -all $times *] {
        if {$index % 8 == 0} {
            lappend edges [expr {1e-9 + $time + $slip / 4 * $period}]
        }
    }
    return $edges
}

proc ilfd_test::read_edges {name} {
    set in [open [file join $ilfd_test::root tests cases $name]]
    set edges [regexp -inline -all {\S+} [read $in]]
    close $in
    return $edges
}

test ilfd-6.1 {beat of Adler's phase above the window is sqrt(detuning^2 - half^2)} -body {
    lassign [ilfd_test::adler_slips 60e6 50e6 200e-9 0.05e-9] times slips
    format %.2f [expr {[ilfd::slip_frequency $times $slips] / 1e6}]
} -result 33.17

test ilfd-6.2 {below the window the beat is negative} -body {
    lassign [ilfd_test::adler_slips -60e6 50e6 200e-9 0.05e-9] times slips
    format %.2f [expr {[ilfd::slip_frequency $times $slips] / 1e6}]
} -result -33.17

test ilfd-6.3 {one slip is no whole slip period} -body {
    lassign [ilfd_test::adler_slips 52e6 50e6 60e-9 0.05e-9] times slips
    ilfd::slip_frequency $times $slips
} -returnCodes error -match glob -result {*fewer than two passings*}

test ilfd-6.4 {a phase that does not move fails} -body {
    ilfd::slip_frequency {0 1e-9 2e-9 3e-9} {0.2 0.2 0.2 0.2}
} -returnCodes error -match glob -result {*does not move*}

test ilfd-6.5 {garbled phases fail} -body {
    ilfd::slip_frequency {0 1e-9 2e-9} {0.1 x 0.3}
} -returnCodes error -match glob -result {*slips*}

test ilfd-6.6 {times and phases of different lengths fail} -body {
    ilfd::slip_frequency {0 1e-9 2e-9} {0.1 0.2}
} -returnCodes error -match glob -result {*3 times against 2*}

test ilfd-7.1 {edges of a run below the window slip with a negative beat} -body {
    set verdict [ilfd::classify [ilfd_test::adler_edges 4.9e9 -60e6 50e6 150e-9] 4.9e9 10e-9 150e-9]
    list [dict get $verdict state] [format %.0f [expr {-[dict get $verdict beat] / 1e6}]]
} -result {slipping 33}

test ilfd-7.2 {edges of a run inside the window lock} -body {
    dict get [ilfd::classify [ilfd_test::adler_edges 4.8e9 -40e6 50e6 100e-9] 4.8e9 15e-9 100e-9] state
} -result locked

test ilfd-7.3 {a run that stops before its second slip is undecided} -body {
    dict get [ilfd::classify [ilfd_test::adler_edges 4.9e9 -52e6 50e6 100e-9] 4.9e9 10e-9 100e-9] state
} -result undecided

test ilfd-7.4 {a divider that stops fails} -body {
    ilfd::classify [lrange [ilfd_test::adler_edges 4.8e9 -40e6 50e6 100e-9] 0 20] 4.8e9 15e-9 100e-9
} -returnCodes error -match glob -result {*not running*}

test ilfd-7.5 {extracted core, tt, code 4: 4.5946 GHz slips below its edge, 4.6036 GHz locks} -body {
    set slipping [ilfd::classify [ilfd_test::read_edges ilfd_edges_slipping.txt] 4594.641e6 10e-9 105e-9]
    set locked [ilfd::classify [ilfd_test::read_edges ilfd_edges_locked.txt] 4603.627e6 15e-9 105e-9]
    list [dict get $slipping state] [expr {[dict get $slipping beat] < -40e6 && [dict get $slipping beat] > -70e6}] \
            [dict get $locked state]
} -result {slipping 1 locked}

test ilfd-7.6 {a run 0.02 % beyond the edge passes a 60 ns judge but not one of three slip periods} -body {
    set period [ilfd::slip_period 1e6 50e6]
    set edges [ilfd_test::adler_edges 4.8e9 51e6 50e6 [expr {12e-9 + 3 * $period}]]
    list [format %.1f [expr {$period * 1e9}]] [dict get [ilfd::classify $edges 4.8e9 12e-9 72e-9] state] \
            [dict get [ilfd::classify $edges 4.8e9 12e-9 [expr {12e-9 + 3 * $period}]] state]
} -result {99.5 locked slipping}

test ilfd-7.7 {garbled edges fail} -body {
    ilfd::classify {1e-9 2e-9 late} 4.8e9 0 3e-9
} -returnCodes error -match glob -result {*edges*}

test ilfd-7.8 {extracted core, ff: a run that ends just before the fastest level comes round is read from another} -body {
    set verdict [ilfd::classify [ilfd_test::read_edges ilfd_edges_late_slip.txt] 4579476146.55 10e-9 31e-9]
    list [dict get $verdict state] [expr {[dict get $verdict beat] < -92e6 && [dict get $verdict beat] > -105e6}]
} -result {slipping 1}

test ilfd-8.1 {edge below the window from its beat} -body {
    format %.5f [expr {[ilfd::beat_edge 4.6e9 -28.6e6 165e6] / 1e9}]
} -result 4.60246

test ilfd-8.2 {edge above the window from its beat} -body {
    format %.5f [expr {[ilfd::beat_edge 5.0e9 28.6e6 165e6] / 1e9}]
} -result 4.99754

test ilfd-8.3 {a zero beat places no edge} -body {
    ilfd::beat_edge 4.6e9 0 165e6
} -returnCodes error -match glob -result {*no beat*}

test ilfd-8.4 {a garbled half range fails} -body {
    ilfd::beat_edge 4.6e9 -28.6e6 wide
} -returnCodes error -match glob -result {*half range*}

test ilfd-8.5 {window from beats below and above, off centre} -body {
    set window [ilfd::adler 4.62e9 [expr {-sqrt(180e6 ** 2 - 150e6 ** 2)}] 5.0e9 [expr {sqrt(200e6 ** 2 - 150e6 ** 2)}]]
    list [format %.4f [expr {[dict get $window low] / 1e9}]] [format %.4f [expr {[dict get $window high] / 1e9}]] \
            [format %.1f [expr {[dict get $window half] / 1e6}]]
} -result {4.6500 4.9500 150.0}

test ilfd-8.6 {beats with swapped signs fail} -body {
    ilfd::adler 4.62e9 99.5e6 5.0e9 -132.3e6
} -returnCodes error -match glob -result {*must beat negative*}

test ilfd-8.7 {runs in the wrong order fail} -body {
    ilfd::adler 5.0e9 -99.5e6 4.62e9 132.3e6
} -returnCodes error -match glob -result {*not below*}

test ilfd-8.8 {beats too fast for any window fail} -body {
    ilfd::adler 4.6e9 -210e6 5.0e9 210e6
} -returnCodes error -match glob -result {*fit no window*}

test ilfd-8.15 {edge from two beats above the window, Adler's slope left free} -body {
    format %.4f [expr {[ilfd::two_beats 4.97e9 [expr {sqrt(20e6 * 320e6)}] 5.0e9 [expr {sqrt(50e6 * 350e6)}]] / 1e9}]
} -result 4.9500

test ilfd-8.16 {edge from two beats below the window} -body {
    format %.4f [expr {[ilfd::two_beats 4.63e9 [expr {-sqrt(20e6 * 320e6)}] 4.6e9 [expr {-sqrt(50e6 * 350e6)}]] / 1e9}]
} -result 4.6500

test ilfd-8.17 {a slope unlike Adler's moves the edge that one beat would give} -body {
    set near [expr {sqrt(20e6 * 400e6)}]
    set far [expr {sqrt(50e6 * 430e6)}]
    list [format %.4f [expr {[ilfd::two_beats 4.97e9 $near 5.0e9 $far] / 1e9}]] \
            [format %.4f [expr {[ilfd::beat_edge 4.97e9 $near 150e6] / 1e9}]]
} -result {4.9500 4.9454}

test ilfd-8.18 {two beats in the wrong order fail} -body {
    ilfd::two_beats 5.0e9 [expr {sqrt(50e6 * 350e6)}] 4.97e9 [expr {sqrt(20e6 * 320e6)}]
} -returnCodes error -match glob -result {*further out*}

test ilfd-8.19 {two beats of opposite sign fail} -body {
    ilfd::two_beats 4.97e9 80e6 5.0e9 -132e6
} -returnCodes error -match glob -result {*one sign*}

test ilfd-8.20 {the nearest two of three runs place the edge, in any order} -body {
    set points [list [list 5.1e9 [expr {sqrt(150e6 * 450e6)}]] [list 4.97e9 [expr {sqrt(20e6 * 320e6)}]] \
            [list 5.0e9 [expr {sqrt(50e6 * 350e6)}]]]
    lmap order [list $points [lreverse $points]] {format %.4f [expr {[ilfd::place $order 100e6] / 1e9}]}
} -result {4.9500 4.9500}

test ilfd-8.21 {one run places the edge with Adler's slope} -body {
    format %.4f [expr {[ilfd::place [list [list 4.97e9 [expr {sqrt(20e6 * 320e6)}]]] 150e6] / 1e9}]
} -result 4.9500

test ilfd-8.22 {no run outside fails} -body {
    ilfd::place {} 150e6
} -returnCodes error -match glob -result {*no run outside*}

test ilfd-8.23 {widest bracket over both edges and windows, in either order} -body {
    set first [dict create f_low_hz 4.6e9 outside_low_hz 4.59e9 f_high_hz 4.95e9 outside_high_hz 4.96e9]
    set second [dict create f_low_hz 4.7e9 outside_low_hz 4.695e9 f_high_hz 5.0e9 outside_high_hz 5.02e9]
    lmap order [list [list $first $second] [list $second $first]] {format %.4f [expr {100 * [ilfd::bracket $order]}]}
} -result {0.4000 0.4000}

test ilfd-8.24 {a window without its run outside fails} -body {
    ilfd::bracket [list [dict create f_low_hz 4.6e9 outside_low_hz 4.59e9 f_high_hz 4.95e9 outside_high_hz {}]]
} -returnCodes error -match glob -result {*run outside the high edge*}

test ilfd-8.9 {slip period 0.1 % outside a 330 MHz range} -body {
    format %.2f [expr {[ilfd::slip_period 4.8e6 165e6] * 1e9}]
} -result 24.95

test ilfd-8.10 {the slip period needs a positive distance} -body {
    ilfd::slip_period -4.8e6 165e6
} -returnCodes error -match glob -result {*positive*}

test ilfd-8.11 {worst judged value in either order} -body {
    set first [dict create slip_low_s 20e-9 slip_high_s 25e-9]
    set second [dict create slip_low_s 31e-9 slip_high_s 18e-9]
    lmap order [list [list $first $second] [list $second $first]] {format %.3g [ilfd::worst $order slip_low_s slip_high_s]}
} -result {3.1e-08 3.1e-08}

test ilfd-8.12 {a window without the value fails} -body {
    ilfd::worst [list [dict create slip_low_s 20e-9]] slip_low_s slip_high_s
} -returnCodes error -match glob -result {*no slip_high_s*}

test ilfd-8.13 {free-running rate over an even count of alternating periods} -body {
    set edges {}
    set time 0.0
    for {set i 0} {$i < 30} {incr i} {
        lappend edges $time
        set time [expr {$time + ($i % 2 ? 0.8271e-9 : 0.8404e-9)}]
    }
    format %.5f [expr {[ilfd::free_rate $edges 2e-9] / 1e9}]
} -result 1.19940

test ilfd-8.14 {a free run with too few late edges fails} -body {
    ilfd::free_rate {1e-9 2e-9 3e-9 9e-9} 2e-9
} -returnCodes error -match glob -result {*did not oscillate*}

# edge shift by the calibration error
proc ilfd_test::calibration {code offset_pct} {
    return [dict create code $code offset_pct $offset_pct]
}

proc ilfd_test::window {low high} {
    return [dict create f_low_hz $low f_high_hz $high]
}

test ilfd-4.1 {edges at zero offset move in by the acceptance} -body {
    set edges [ilfd::shifted [list [ilfd_test::calibration 4 0]] [dict create 4 [ilfd_test::window 4.6e9 5.0e9]]]
    list [format %.4f [expr {[dict get $edges f_low_hz] / 1e9}]] [format %.4f [expr {[dict get $edges f_high_hz] / 1e9}]] \
            [format %.3f [dict get $edges range_pct]]
} -result {4.6552 4.9400 8.333}

test ilfd-4.2 {a code counting low shifts both edges up} -body {
    set edges [ilfd::shifted [list [ilfd_test::calibration 4 -1.0]] [dict create 4 [ilfd_test::window 4.6e9 5.0e9]]]
    list [format %.4f [expr {[dict get $edges f_low_hz] / 1e9}]] [format %.4f [expr {[dict get $edges f_high_hz] / 1e9}]]
} -result {4.7022 4.9899}

test ilfd-4.3 {worst of two ends, in either order} -body {
    set windows [dict create 3 [ilfd_test::window 4.64e9 4.98e9] 4 [ilfd_test::window 4.58e9 4.90e9]]
    set first [ilfd_test::calibration 3 0.5]
    set second [ilfd_test::calibration 4 -0.5]
    set results {}
    foreach order [list [list $first $second] [list $second $first]] {
        set edges [ilfd::shifted $order $windows]
        lappend results [format %.4f [expr {[dict get $edges f_low_hz] / 1e9}]] \
                [format %.4f [expr {[dict get $edges f_high_hz] / 1e9}]] \
                [format %.2f [expr {[dict get $edges raw_low_hz] / 1e9}]] \
                [format %.2f [expr {[dict get $edges raw_high_hz] / 1e9}]]
    }
    set results
} -result {4.6723 4.8655 4.64 4.90 4.6723 4.8655 4.64 4.90}

test ilfd-4.4 {a code without a window fails} -body {
    ilfd::shifted [list [ilfd_test::calibration 5 0]] [dict create 4 [ilfd_test::window 4.6e9 5.0e9]]
} -returnCodes error -result {ilfd: no window at code 5}

test ilfd-4.5 {a garbled edge fails} -body {
    ilfd::shifted [list [ilfd_test::calibration 4 0]] [dict create 4 [ilfd_test::window 4.6e9 nan]]
} -returnCodes error -match glob -result {*high edge*}

test ilfd-4.6 {edges in the wrong order fail} -body {
    ilfd::shifted [list [ilfd_test::calibration 4 0]] [dict create 4 [ilfd_test::window 5.0e9 4.6e9]]
} -returnCodes error -match glob -result {*empty*}

test ilfd-4.7 {no calibration fails} -body {
    ilfd::shifted {} [dict create 4 [ilfd_test::window 4.6e9 5.0e9]]
} -returnCodes error -match glob -result {*no calibration*}

# injection through the buffer's output resistance
test ilfd-5.1 {source drive injects the typed swing through the resistance} -setup {
    set saved $ilfd::source
    set ilfd::source [dict create amplitude 0.35 common 1.2 rest 1.25 resistance 640]
} -body {
    set lines [split [ilfd::source_drive inject 4.8e9] \n]
    list [lsearch -inline $lines vdrive*] [lsearch -inline $lines rdrive*]
} -cleanup {
    set ilfd::source $saved
} -result {{vdrive sdrive 0 sin(1.2 0.35 4.8e9)} {rdrive sdrive inj 640}}

test ilfd-5.2 {free-running holds the dc output with no swing} -setup {
    set saved $ilfd::source
    set ilfd::source [dict create amplitude 0.35 common 1.2 rest 1.25 resistance 640]
} -body {
    lsearch -inline [split [ilfd::source_drive free] \n] vdrive*
} -cleanup {
    set ilfd::source $saved
} -result {vdrive sdrive 0 1.25}

test ilfd-5.3 {a drive without its resistance fails} -setup {
    set saved $ilfd::source
    set ilfd::source [dict create amplitude 0.35 common 1.2 rest 1.25]
} -body {
    ilfd::source_drive inject 4.8e9
} -cleanup {
    set ilfd::source $saved
} -returnCodes error -result {ilfd: source drive has no resistance}

test ilfd-5.4 {a zero swing fails} -setup {
    set saved $ilfd::source
    set ilfd::source [dict create amplitude 0 common 1.2 rest 1.25 resistance 640]
} -body {
    ilfd::source_drive inject 4.8e9
} -cleanup {
    set ilfd::source $saved
} -returnCodes error -match glob -result {*positive*}

test ilfd-9.1 {the schematic's C1 is left out and nothing else} -body {
    ilfd::without_feedback ".subckt ilfd a cs g tp
XM3 a g tp vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8
XC1 a cs sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
XC13 cs vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
.ends"
} -result ".subckt ilfd a cs g tp
XM3 a g tp vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8
XC13 cs vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
.ends"

test ilfd-9.2 {an extraction loses C1 in either terminal order and the wiring across its plates} -body {
    ilfd::without_feedback ".subckt ilfd a cs
X82 cs a sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X25 cs vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw0 a cs 6.65761e-14
Cw2 a g 1.32876e-15
.ends"
} -result ".subckt ilfd a cs
X25 cs vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw2 a g 1.32876e-15
.ends"

test ilfd-9.3 {a leaf without C1 fails} -body {
    ilfd::without_feedback ".subckt ilfd a cs\nX25 cs vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15\nCw0 a cs 1e-15\n.ends"
} -returnCodes error -result {ilfd: C1 not found once in the ilfd leaf}

test ilfd-9.4 {two MIMs across a and cs fail} -body {
    ilfd::without_feedback ".subckt ilfd a cs\nX1 a cs sky130_fd_pr__cap_mim_m3_1 l=27 w=27\nX2 a cs sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n.ends"
} -returnCodes error -result {ilfd: C1 not found once in the ilfd leaf}

test ilfd-10.1 {the schematic's M3 is found by its nets} -body {
    ilfd::injector_instance ".subckt ilfd a g tp tn
XM4 a g tn vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8
XM3 a g tp vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8
.ends"
} -result xm3

test ilfd-10.2 {a finger of M3 in an extraction, source and drain either way} -body {
    ilfd::injector_instance ".subckt ilfd a g tp tn
X0 tn g a vss sky130_fd_pr__nfet_01v8 ad=0.33 w=2 l=0.15
X2 cs tp tn vss sky130_fd_pr__nfet_01v8 ad=0.33 w=2 l=0.15
X7 tp g a vss sky130_fd_pr__nfet_01v8 ad=0.33 w=2 l=0.15
.ends"
} -result x7

test ilfd-10.3 {a leaf without an injection device fails} -body {
    ilfd::injector_instance ".subckt ilfd a g tp\nX1 tp g a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends"
} -returnCodes error -result {ilfd: no injection device between a and tp in the ilfd leaf}

array unset ::ilfd::free
