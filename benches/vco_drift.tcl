lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::vco

set dir [bench::dir]
set temperatures {-40 125}
set span {4.72e9 4.88e9}
set count [expr {4.8e9 / 1024}]
set samples {0 5 10 15}
set grid {0.45 0.65 1.05 1.25}
set reach {0.3 1.6}
set rounds 3
set tolerance 0.5e6
set near 0.05
set cpu 0.0

# The band search runs at the preset of the bias leaf, a fixed share of vdd,
# taken at each temperature.
set presets [dict create]
foreach temp $temperatures level [vco::presets vco_drift_preset $temperatures] {
    dict set presets $temp $level
}

proc run_path {temp band vctrls} {
    global dir
    return [file join $dir [format "%s_band%02d_%s.txt" [string map {- m} $temp] $band \
        [join [lmap vctrl $vctrls {expr {round($vctrl * 1000)}}] _]]]
}

# One deck for a batch of {temp band vctrl} points, results into measured. The
# points of one band and temperature share a run, up to the levels a run holds.
proc simulate {name points} {
    global cpu measured
    set groups [dict create]
    foreach point [lsort -unique $points] {
        lassign $point temp band vctrl
        dict lappend groups [list $temp $band] $vctrl
    }
    set items {}
    dict for {key vctrls} $groups {
        lassign $key temp band
        set vctrls [lsort -real $vctrls]
        for {set first 0} {$first < [llength $vctrls]} {incr first $vco::most} {
            lappend items [list $temp $band [lrange $vctrls $first [expr {$first + $vco::most - 1}]]]
        }
    }
    set runs {}
    foreach item $items {
        lassign $item temp band vctrls
        lappend runs [vco::run $band $vctrls [run_path $temp $band $vctrls] vdiff $temp]
    }
    set cpu [expr {$cpu + [vco::simulate $name $runs]}]
    foreach item $items {
        lassign $item temp band vctrls
        set data [measure::read_wrdata [run_path $temp $band $vctrls]]
        set what "band $band at $temp C and vctrl $vctrls V"
        foreach vctrl $vctrls value [vco::level_frequencies $data [llength $vctrls] $what] {
            dict set measured [list $temp $band] $vctrl $value
        }
    }
}

proc frequency_at {temp band vctrl} {
    global measured
    return [dict get $measured [list $temp $band] $vctrl]
}

proc curve {temp band} {
    global measured
    return [lsort -real -index 0 -stride 2 [dict get $measured [list $temp $band]]]
}

# the bank at the preset, run where a band was run and estimated elsewhere
proc bank_centres {temp} {
    global bank presets measured
    set centre [dict get $presets $temp]
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        if {[dict exists $measured [list $temp $band] $centre]} {
            lappend centres [frequency_at $temp $band $centre]
        } else {
            lappend centres [lindex [dict get $bank $temp] $band]
        }
    }
    return $centres
}

# bands the calibration can pick at the preset, nearest first
proc chosen_bands {temp target} {
    return [vco::chosen_bands [bank_centres $temp] $target [expr {$target / 1024}]]
}

proc solve {temp band target} {
    return [vco::solve [curve $temp $band] $target]
}

proc highest {temp band} {
    set frequencies {}
    foreach {vctrl frequency} [curve $temp $band] {
        lappend frequencies $frequency
    }
    return [tcl::mathfunc::max {*}$frequencies]
}

proc lowest {temp band} {
    set frequencies {}
    foreach {vctrl frequency} [curve $temp $band] {
        lappend frequencies $frequency
    }
    return [tcl::mathfunc::min {*}$frequencies]
}

# The bank at the preset, both temperatures: four bands first, then every band
# whose estimate lies near the reference range. A band further out owns no
# share, so its estimate only stands beyond the bands that do.
set runs {}
foreach temp $temperatures {
    foreach band $samples {
        lappend runs [list $temp $band [dict get $presets $temp]]
    }
}
simulate vco_drift_samples $runs
set runs {}
foreach temp $temperatures {
    set centre [dict get $presets $temp]
    set sampled [dict create]
    foreach band $samples {
        dict set sampled $band [frequency_at $temp $band $centre]
    }
    lassign [vco::bank_estimate $sampled {*}$span] estimate near_bands
    dict set bank $temp $estimate
    foreach band $near_bands {
        if {![dict exists $measured [list $temp $band] $centre]} {
            lappend runs [list $temp $band $centre]
        }
    }
}
simulate vco_drift_bands $runs

# every band the count can pick at one end of the range, with the targets
# at the ends of its share of the reference range, found at the other end
set cases {}
foreach chosen $temperatures service [lreverse $temperatures] {
    set centres [bank_centres $chosen]
    set order [lsort -real -decreasing -indices $centres]
    foreach range [vco::target_ranges $centres {*}$span $count] {
        lassign $range band first last
        set rank [lsearch $order $band]
        foreach neighbour [list $band [lindex $order $rank-1] [lindex $order $rank+1]] {
            if {$neighbour ne "" && ![dict exists $measured [list $chosen $neighbour] [dict get $presets $chosen]]} {
                error "vco_drift: band $neighbour at $chosen C bounds a share but was not run"
            }
        }
        foreach target [lsort -unique -real [list $first $last]] {
            lappend cases [list $target $chosen $service $band]
        }
    }
}

# the window on every band that a case needs, in one run a band
set runs {}
foreach case $cases {
    lassign $case target chosen service band
    foreach vctrl $grid {
        if {![dict exists $measured [list $service $band] $vctrl]} {
            lappend runs [list $service $band $vctrl]
        }
    }
}
simulate vco_drift_grid $runs

# Only the lowest and highest vctrl make a figure, so a point is added at the
# estimate of every case within near of either, until it lies within the
# tolerance. The estimate from the grid and mid window was within 3 mV at tt.
for {set round 1} {$round <= $rounds} {incr round} {
    set estimates {}
    foreach case $cases {
        lassign $case target chosen service band
        lassign [solve $service $band $target] vctrl residual bound
        if {$bound eq ""} {
            lappend estimates $vctrl
        }
    }
    if {![llength $estimates]} {
        break
    }
    set low [tcl::mathfunc::min {*}$estimates]
    set high [tcl::mathfunc::max {*}$estimates]
    set runs {}
    foreach case $cases {
        lassign $case target chosen service band
        lassign [solve $service $band $target] vctrl residual bound
        set vctrl [expr {round($vctrl * 1000) / 1000.0}]
        if {$bound ne "" || $residual < $tolerance || ($vctrl > $low + $near && $vctrl < $high - $near)
                || [dict exists $measured [list $service $band] $vctrl]} {
            continue
        }
        lappend runs [list $service $band $vctrl]
    }
    if {[llength $runs] == 0} {
        break
    }
    simulate vco_drift_refine$round $runs
}

# results by case
set needed {}
foreach case $cases {
    lassign $case target chosen service band
    lassign [solve $service $band $target] vctrl residual bound
    set ghz [format %.4f [expr {$target / 1e9}]]
    set label "target $ghz GHz, band $band chosen at $chosen C"
    switch $bound {
        below {
            set vctrl [lindex $reach 0]
            puts [format "%s, out of the window at %d C (lowest %.4f GHz), vctrl printed as %s" \
                $label $service [expr {[lowest $service $band] / 1e9}] $vctrl]
        }
        above {
            set vctrl [lindex $reach 1]
            puts [format "%s, out of the window at %d C (highest %.4f GHz), vctrl printed as %s" \
                $label $service [expr {[highest $service $band] / 1e9}] $vctrl]
        }
        default {
            puts [format "%s, vctrl %.3f V at %d C (nearest point %.2f MHz off)" \
                $label $vctrl $service [expr {$residual / 1e6}]]
        }
    }
    lappend needed $vctrl
}

# drift at the preset on the band nearest 4.8 GHz, chosen cold
set cold [lindex $temperatures 0]
set hot [lindex $temperatures 1]
set band [lindex [chosen_bands $cold 4.80e9] 0]
set f_cold [frequency_at $cold $band [dict get $presets $cold]]
set f_hot [frequency_at $hot $band [dict get $presets $hot]]
set drift [expr {$f_hot - $f_cold}]

bench::figure vpreset_cold_v [dict get $presets $cold]
bench::figure vpreset_hot_v [dict get $presets $hot]
bench::figure vctrl_low_v [tcl::mathfunc::min {*}$needed]
bench::figure vctrl_high_v [tcl::mathfunc::max {*}$needed]
bench::figure drift_mhz [expr {$drift / 1e6}]
bench::figure drift_ppm_c [expr {1e6 * $drift / (($f_cold + $f_hot) / 2) / ($hot - $cold)}]
bench::figure cpu_s $cpu
