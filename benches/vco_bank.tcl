lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::vco

set dir [bench::dir]
set targets {4.72e9 4.80e9 4.88e9}
set ends {0.45 1.25}
set local {0.65 0.75 0.95 1.05}
set vdd [bench::env vdd]

# the band search runs at the preset of the bias leaf, a fixed share of vdd
set preset [lindex [vco::presets vco_bank_preset {{}}] 0]

proc run_path {band name} {
    global dir
    return [file join $dir [format "band%02d_%s.txt" $band $name]]
}

proc mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

# one deck of {band levels name} runs into frequency and growth, with the off-node and tank extremes
proc measure_runs {deck runs} {
    global frequency growth off_peak off_trough tank_peak
    set vectors [concat {vdiff v(tp) v(tn)} [vco::off_vectors] {v(ct) v(inj) v(div_p) v(div_n) i(vvco) i(vbufd) i(vbufi)}]
    set lines {}
    foreach item $runs {
        lassign $item band levels name
        lappend lines [vco::run $band $levels [run_path $band $name] $vectors]
    }
    set cpu [vco::simulate $deck $lines]
    foreach item $runs {
        lassign $item band levels name
        set data [measure::read_wrdata [run_path $band $name]]
        foreach vctrl $levels value [vco::level_frequencies $data [llength $levels] "band $band at vctrl $levels V"] \
                span [vco::windows [llength $levels]] {
            dict set frequency $band $vctrl $value
            dict set growth $band $vctrl [lindex [vco::growth $data $span "band $band at vctrl $vctrl V"] 0]
        }
        lassign [vco::off_extremes $data $band] peak trough
        if {$peak ne "" && ($off_peak eq "" || $peak > [lindex $off_peak 0])} {
            set off_peak [list $peak $band]
        }
        if {$trough ne "" && ($off_trough eq "" || $trough < [lindex $off_trough 0])} {
            set off_trough [list $trough $band]
        }
        set high [tcl::mathfunc::max {*}[dict get $data v(tp)] {*}[dict get $data v(tn)]]
        if {$tank_peak eq "" || $high > $tank_peak} {
            set tank_peak $high
        }
    }
    return $cpu
}

# every band at the preset and the ends of the window, in one run a band
set frequency [dict create]
set growth [dict create]
set off_peak {}
set off_trough {}
set tank_peak {}
set runs {}
for {set band 0} {$band < 16} {incr band} {
    lappend runs [list $band [list $preset {*}$ends] main]
}
set cpu [measure_runs vco_bank $runs]

# band that the search picks for each end of the range
set centres {}
for {set band 0} {$band < 16} {incr band} {
    lappend centres [dict get $frequency $band $preset]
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

# the local gain 0.1 V either side of 0.85 V on the picked bands, and of 0.55
# and 1.15 V on the band nearest 4.8 GHz
set runs [list [list $nearest $local local]]
foreach band [lsort -integer -unique [list $band_low $band_high]] {
    if {$band != $nearest} {
        lappend runs [list $band {0.75 0.95} local]
    }
}
set cpu [expr {$cpu + [measure_runs vco_bank_local $runs]}]

# start-up of every point whose swing did not grow in its window
set alone {}
dict for {band curve} $growth {
    dict for {vctrl rate} $curve {
        if {$rate <= 0} {
            lappend alone [list $band $vctrl]
        }
    }
}
set started [dict create]
if {[llength $alone]} {
    set runs {}
    foreach point $alone {
        lassign $point band vctrl
        lappend runs [vco::start_run $band $vctrl [run_path $band start_[expr {round($vctrl * 1000)}]]]
    }
    set cpu [expr {$cpu + [vco::simulate vco_bank_start $runs]}]
    foreach point $alone {
        lassign $point band vctrl
        set data [measure::read_wrdata [run_path $band start_[expr {round($vctrl * 1000)}]]]
        set rate [lindex [vco::growth $data $vco::start_window "start-up of band $band at vctrl $vctrl V"] 0]
        dict set started $band $vctrl $rate
        puts [format "band %d at vctrl %s V, swing %+.2f %%/ns in its window, %+.2f %%/ns from a %g mA kick%s" \
            $band $vctrl [expr {[dict get $growth $band $vctrl] * 1e-7}] [expr {$rate * 1e-7}] \
            [expr {$vco::start_kick * 1e3}] [expr {$rate > 0 ? "" : ", does not start"}]]
    }
}

proc oscillates {band vctrl} {
    global growth started
    set start {}
    if {[dict exists $started $band $vctrl]} {
        set start [dict get $started $band $vctrl]
    }
    return [vco::oscillates [dict get $growth $band $vctrl] $start]
}

# The search counts every band at the preset, and any band that it can pick
# for a target must start wherever the loop can take vctrl.
set choosable [lmap range [vco::target_ranges $centres 4.72e9 4.88e9 [expr {4.8e9 / 1024}]] {lindex $range 0}]
set dead_points 0
set dead_bands {}
dict for {band curve} $frequency {
    foreach vctrl [dict keys $curve] {
        if {[oscillates $band $vctrl]} {
            continue
        }
        incr dead_points
        if {$vctrl == $preset || $band in $choosable} {
            lappend dead_bands $band
        }
    }
}
set dead_bands [lsort -integer -unique $dead_bands]
bench::figure vpreset_v $preset
bench::figure points_not_started $dead_points %d
bench::figure bands_not_started [llength $dead_bands] %d

# Bank figures over the window from the points that oscillate. A band that
# does not start at an end of the window spans its lowest and highest level
# that does, because a tank ringing down gives no frequency of the bank.
set bands {}
set all {}
for {set band 0} {$band < 16} {incr band} {
    set starts {}
    if {[dict exists $started $band]} {
        set starts [dict get $started $band]
    }
    set live [vco::live_frequencies [dict get $frequency $band] [dict get $growth $band] $starts]
    if {[llength $live] < 2} {
        error "vco_bank: band $band oscillates at [llength $live] of its levels, it has no span"
    }
    lappend all {*}$live
    lappend bands [list [lindex $live 0] [lindex $live end]]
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

# gain across the window on every band, and the local gain on the picked bands
set table [open [file join $dir kvco_bands.txt] w]
puts $table "band f_preset_ghz kvco_window kvco_0.55 kvco_0.85 kvco_1.15 spread_pct"
for {set band 0} {$band < 16} {incr band} {
    set curve [dict get $frequency $band]
    set window -
    if {[oscillates $band [lindex $ends 0]] && [oscillates $band [lindex $ends 1]]} {
        set window [format %.1f [expr {([dict get $curve [lindex $ends 1]] - [dict get $curve [lindex $ends 0]]) \
            / ([lindex $ends 1] - [lindex $ends 0]) / 1e6}]]
    }
    set line [format "%2d %.4f %s" $band [expr {[dict get $curve $preset] / 1e9}] $window]
    if {$band == $nearest} {
        set gains {}
        foreach vctrl {0.55 0.85 1.15} {
            lappend gains [expr {[vco::kvco $curve $vctrl] / 1e6}]
        }
        lassign $gains low mid high
        set spread [expr {100 * max(abs($low - $mid), abs($high - $mid)) / $mid}]
        append line [format " %.1f %.1f %.1f %.1f" $low $mid $high $spread]
    } elseif {$band in $picked} {
        append line [format " - %.1f - -" [expr {[vco::kvco $curve 0.85] / 1e6}]]
    }
    if {$band in $picked} {
        dict set kvco_mid $band [expr {[vco::kvco $curve 0.85] / 1e6}]
    }
    puts $table $line
    puts "kvco band $line"
}
close $table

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
set data [vco::slice [measure::read_wrdata [run_path $nearest main]] [lindex [vco::windows 3] 0]]
set times [dict get $data time]
set f_mid [dict get $frequency $nearest $preset]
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
bench::figure kvco_spread_pct $spread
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
