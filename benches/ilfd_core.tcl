lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::ilfd

set corner [bench::env corner]
set references {147.5e6 152.5e6}

# vco_buf_inj at the corner: the smallest fundamental swing at inj over the
# chosen bands and both ends of the drift window, the output common mode, the
# dc output with the vco off, and the real part of the output impedance at
# 4.8 GHz (signoff sim signoff/shelq.toml inj_drive --corner C, schematic).
# The typed swing is the one delivered into the ilfd, so the source behind the
# resistance is raised until inj swings that much at the calibrated code.
set drives {
    tt {amplitude 0.5405 common 1.141 rest 1.159 resistance 677.2}
    ss {amplitude 0.4884 common 0.9562 rest 0.9619 resistance 769.8}
    ff {amplitude 0.5173 common 1.341 rest 1.361 resistance 583.5}
}
if {![dict exists $drives $corner]} {
    error "ilfd_core: no drive typed for corner $corner"
}

# only the ilfd comes from signoff, so its next stages and bias are the schematics
set loads {bias ilfd_buf tspc_div2}
set levels {spice/coils.spice}
foreach cell $loads {
    set path build/netlist/$cell.spice
    if {![file exists [file join [bench::root] $path]]} {
        error "ilfd_core: $path is missing, run make first"
    }
    lappend levels $path
}
puts "ilfd netlist: [bench::env netlist]"
puts "loads from schematic netlists: [join $loads {, }]"

set ilfd::injector ilfd::source_drive
set ilfd::source [dict get $drives $corner]
set ilfd::levels $levels

# the extracted netlist need not keep the internal node names that the gate probe reads
set ilfd::gate_probe 0

# free-running codes, injection held at the buffer's dc output
for {set code 0} {$code < 8} {incr code} {
    bench::figure fr_code${code}_ghz [expr {[ilfd::free_frequency $code] / 1e9}]
}

# the logic's calibration at both reference ends
set calibrations {}
set codes {}
foreach fref $references {
    set calibration [ilfd::calibrate $fref]
    lappend calibrations $calibration
    set tag [format %.0f [expr {$fref / 1e5}]]
    bench::figure code_$tag [dict get $calibration code] %d
    bench::figure offset_pct_$tag [dict get $calibration offset_pct]
    if {[dict get $calibration code] ni $codes} {
        lappend codes [dict get $calibration code]
    }
}

# source amplitude for the typed swing at inj, loaded by this ilfd
set swing [dict get $drives $corner amplitude]
set thevenin [ilfd::thevenin [lindex $codes 0] $swing]
bench::figure drive_delivered_v [dict get $thevenin delivered]

# windows at every chosen code
set windows {}
foreach code $codes {
    set window [ilfd::window $code]
    dict set windows $code $window
    ilfd::report "code $code" $window
}
set edges [ilfd::shifted $calibrations $windows]
set judged [dict values $windows]

bench::figure f_low_ghz [expr {[dict get $edges f_low_hz] / 1e9}] %.5g
bench::figure f_high_ghz [expr {[dict get $edges f_high_hz] / 1e9}] %.5g
bench::figure f_low_raw_ghz [expr {[dict get $edges raw_low_hz] / 1e9}]
bench::figure f_high_raw_ghz [expr {[dict get $edges raw_high_hz] / 1e9}]
bench::figure range_pct [dict get $edges range_pct]
bench::figure drive_swing_v $swing
bench::figure drive_source_v [dict get $ilfd::source amplitude]
bench::figure drive_common_v [dict get $ilfd::source common]
bench::figure drive_rest_v [dict get $ilfd::source rest]
bench::figure drive_resistance_ohm [dict get $ilfd::source resistance] %.1f
bench::figure resolution_pct [expr {100 * [ilfd::worst $judged resolution]}]
bench::figure slip_ns [expr {1e9 * [ilfd::worst $judged slip_low_s slip_high_s]}] %.1f
bench::figure judge_ns [expr {1e9 * [ilfd::worst $judged judge_low_s judge_high_s]}] %.1f
bench::figure bracket_pct [expr {100 * [ilfd::bracket $judged]}]
bench::figure lock_runs [llength $ilfd::trials] %d
bench::figure cpu_s $ilfd::cpu %.1f
