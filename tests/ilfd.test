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
