lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::vco

set dir [bench::dir]
set centre 0.85
set targets {4.72e9 4.80e9 4.88e9}
set sweep {0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25}
set vdd [bench::env vdd]

proc run_path {band vctrl} {
    global dir
    return [file join $dir [format "band%02d_%03d.txt" $band [expr {round($vctrl * 100)}]]]
}

proc mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

# every band over the window in one deck
set tank {vdiff v(tp) v(tn)}
set supplies {v(ct) v(inj) v(div_p) v(div_n) i(vvco) i(vbufd) i(vbufi)}
set runs {}
for {set band 0} {$band < 16} {incr band} {
    foreach vctrl $sweep {
        set vectors [concat $tank [vco::off_vectors]]
        if {$vctrl == $centre} {
            lappend vectors {*}$supplies
        }
        lappend runs [vco::run $band $vctrl [run_path $band $vctrl] $vectors]
    }
}
set cpu [vco::simulate vco_bank $runs]

# frequencies and off-node extremes
set off_peak {}
set off_trough {}
set tank_peak {}
for {set band 0} {$band < 16} {incr band} {
    foreach vctrl $sweep {
        set data [measure::read_wrdata [run_path $band $vctrl]]
        dict set frequency $band $vctrl [vco::tank_frequency $data "band $band at vctrl $vctrl V"]
        lassign [vco::off_extremes $data $band] peak trough
        if {$peak ne "" && ($off_peak eq "" || $peak > [lindex $off_peak 0])} {
            set off_peak [list $peak $band $vctrl]
        }
        if {$trough ne "" && ($off_trough eq "" || $trough < [lindex $off_trough 0])} {
            set off_trough [list $trough $band $vctrl]
        }
        set high [tcl::mathfunc::max {*}[dict get $data v(tp)] {*}[dict get $data v(tn)]]
        if {$tank_peak eq "" || $high > $tank_peak} {
            set tank_peak $high
        }
    }
}

# bank figures over the window
set bands {}
set all {}
for {set band 0} {$band < 16} {incr band} {
    set curve [dict values [dict get $frequency $band]]
    lappend all {*}$curve
    lappend bands [list [dict get $frequency $band [lindex $sweep 0]] [dict get $frequency $band [lindex $sweep end]]]
}
set f_low [tcl::mathfunc::min {*}$all]
set f_high [tcl::mathfunc::max {*}$all]
set overlap [lindex [measure::overlap_pct $bands] 0]
set spans {}
set steps {}
foreach lower [lrange $bands 0 end-1] upper [lrange $bands 1 end] {
    lappend spans [expr {abs([lindex $lower 1] - [lindex $lower 0])}]
    lappend steps [expr {abs(([lindex $lower 0] + [lindex $lower 1]) - ([lindex $upper 0] + [lindex $upper 1])) / 2}]
}
set last [lindex $bands end]
lappend spans [expr {abs([lindex $last 1] - [lindex $last 0])}]
set step_span [expr {[tcl::mathfunc::max {*}$steps] / [tcl::mathfunc::min {*}$spans]}]

# kvco of every band, for the pump code table
set table [open [file join $dir kvco_bands.txt] w]
puts $table "band f_0.85_ghz kvco_0.55 kvco_0.85 kvco_1.15 spread_pct"
set spread_worst 0.0
for {set band 0} {$band < 16} {incr band} {
    set curve [dict get $frequency $band]
    set gains {}
    foreach vctrl {0.55 0.85 1.15} {
        lappend gains [expr {[vco::kvco $curve $vctrl] / 1e6}]
    }
    lassign $gains low mid high
    set spread [expr {100 * max(abs($low - $mid), abs($high - $mid)) / $mid}]
    set spread_worst [expr {max($spread_worst, $spread)}]
    dict set kvco_mid $band $mid
    set line [format "%2d %.4f %.1f %.1f %.1f %.1f" $band [expr {[dict get $curve $centre] / 1e9}] $low $mid $high $spread]
    puts $table $line
    puts "kvco band $line"
}
close $table

# band that the search picks for each end of the range
set centres {}
for {set band 0} {$band < 16} {incr band} {
    lappend centres [dict get $frequency $band $centre]
}
set picked {}
foreach target $targets {
    set distances {}
    foreach value $centres {
        lappend distances [expr {abs($value - $target)}]
    }
    lappend picked [lindex [measure::worst $distances min] 1]
}
lassign $picked band_low nearest band_high

# bank at the preset, where the band search runs
set margins {}
foreach target {4.72e9 4.88e9} {
    lappend margins [vco::preset_margin $centres $target]
}
lassign $margins margin_low margin_high

# The search takes a run of bands as followed by the ILFD only where the
# counts fall by 4 to 16 a band (W/256 to W/64), so a step outside that
# splits the run. One count is 4.6875 MHz at the 1024-cycle window.
set preset_steps [vco::preset_steps $centres [expr {4.8e9 / 1024}]]

# tank, buffers and currents at mid window on the band nearest 4.8 GHz
set data [measure::read_wrdata [run_path $nearest $centre]]
set times [dict get $data time]
set f_mid [dict get $frequency $nearest $centre]
set amplitude [expr {[measure::peak_to_peak [dict get $data vdiff]] / 2}]
set inj [measure::tone_amplitude $times [dict get $data v(inj)] $f_mid]
set div_p [measure::tone_amplitude $times [dict get $data v(div_p)] $f_mid]
set div_n [measure::tone_amplitude $times [dict get $data v(div_n)] $f_mid]
set currents {}
foreach source {vvco vbufd vbufi} {
    lappend currents [expr {-[mean [dict get $data i($source)]] * 1e3}]
}
lassign $currents i_vco i_bufd i_bufi
set curve [dict get $frequency $nearest]

bench::figure f_low_ghz [expr {$f_low / 1e9}]
bench::figure f_high_ghz [expr {$f_high / 1e9}]
bench::figure overlap_pct $overlap
bench::figure step_span_ratio $step_span
bench::figure band_nearest $nearest %d
bench::figure band_4p72 $band_low %d
bench::figure band_4p88 $band_high %d
bench::figure f_low_preset_ghz [expr {[tcl::mathfunc::min {*}$centres] / 1e9}]
bench::figure f_high_preset_ghz [expr {[tcl::mathfunc::max {*}$centres] / 1e9}]
bench::figure margin_4p72_bands $margin_low %d
bench::figure margin_4p88_bands $margin_high %d
bench::figure step_min_counts [tcl::mathfunc::min {*}$preset_steps]
bench::figure step_max_counts [tcl::mathfunc::max {*}$preset_steps]
bench::figure kvco_4p72_mhz_v [dict get $kvco_mid $band_low]
bench::figure kvco_4p88_mhz_v [dict get $kvco_mid $band_high]
bench::figure f_mid_ghz [expr {$f_mid / 1e9}]
bench::figure kvco_low_mhz_v [expr {[vco::kvco $curve 0.55] / 1e6}]
bench::figure kvco_mid_mhz_v [expr {[vco::kvco $curve 0.85] / 1e6}]
bench::figure kvco_high_mhz_v [expr {[vco::kvco $curve 1.15] / 1e6}]
bench::figure kvco_mid_min_mhz_v [tcl::mathfunc::min {*}[dict values $kvco_mid]]
bench::figure kvco_mid_max_mhz_v [tcl::mathfunc::max {*}[dict values $kvco_mid]]
bench::figure kvco_spread_pct $spread_worst
bench::figure amplitude_v $amplitude
bench::figure tank_cm_v [mean [dict get $data v(ct)]]
bench::figure tank_peak_v $tank_peak
bench::figure off_peak_v [lindex $off_peak 0]
bench::figure off_trough_v [lindex $off_trough 0]
bench::figure inj_swing_v $inj
bench::figure div_swing_v [expr {$div_p + $div_n}]
bench::figure vco_current_ma $i_vco
bench::figure bufd_current_ma $i_bufd
bench::figure bufi_current_ma $i_bufi
bench::figure power_mw [expr {$vdd * ($i_vco + $i_bufd + $i_bufi)}]
bench::figure cpu_s $cpu
