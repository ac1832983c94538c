lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure

set dir [bench::dir]
set temperatures {-40 125}
set targets {4.72e9 4.80e9 4.88e9}
set centre 0.85
set reach {0.3 1.6}
set grid [list [lindex $reach 0] 0.45 1.25 1.4 [lindex $reach 1]]
set rounds 3
set tolerance 0.5e6
set settle 2e-9
set stop 4e-9
set step 4e-12
set cpu 0.0

# vco with both buffers and the real bias leaf, as in the vco_bank bench
set circuit "
vsup vdd 0 {vdd}
vvco vdd_vco 0 {vdd}
vbufd vdd_bufd 0 {vdd}
vbufi vdd_bufi 0 {vdd}
vstandby standby 0 0
vvco_en vco_en 0 {vdd}
vinj_en inj_bias_en 0 {vdd}
vcp_en cp_en 0 0
.param vctrl_set=0.85 bit0=0 bit1=0 bit2=0 bit3=0
vc vctrl 0 {vctrl_set}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}

xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xvco vdd_vco 0 vco_en ibp_vco vctrl b0 b1 b2 b3 tp tn ct vco
xlvco tp tn ct 0 coil_vco
xbufd vdd_bufd 0 vco_en ibn_bufd tp tn div_p div_n vco_buf_div
xbufi vdd_bufi 0 inj_bias_en ibn_bufi tp tn inj vco_buf_inj

* cml_div2 clock inputs and the ilfd injection input with its coupling
cdiv_p div_p 0 30f
cdiv_n div_n 0 30f
cinj inj 0 45f

* diode loads on the unused bias outputs
xload_ilfd ibp_ilfd ibp_ilfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xload_cml ibn_cml ibn_cml 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xload_cp ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
cload_preset vpreset 0 1p
cload_vinj vinj 0 1p

* start-up kick
ikick tp 0 pulse(0 1m 0 10p 10p 50p 1)
.option method=trap
"

proc run_name {temp band vctrl} {
    return [format "%s_band%02d_%04d" [string map {- m} $temp] $band [expr {round($vctrl * 1000)}]]
}

# the temperature is set after reset, because reset reloads the deck and
# with it the .temp of the corner header
proc run {temp band vctrl} {
    global dir settle stop step
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit = [expr {($band >> $bit) & 1}]"
    }
    lappend lines "alterparam vctrl_set = $vctrl" reset "option temp=$temp"
    lappend lines "tran $step $stop $settle $step" "rusage time"
    lappend lines "let vdiff = v(tp) - v(tn)"
    lappend lines "wrdata [file join $dir [run_name $temp $band $vctrl].txt] vdiff"
    return [join $lines \n]
}

proc tank_frequency {temp band vctrl} {
    global dir
    set data [measure::read_wrdata [file join $dir [run_name $temp $band $vctrl].txt]]
    set edges [measure::crossings [dict get $data time] [dict get $data vdiff] 0 rise]
    if {[llength $edges] < 3} {
        error "vco_drift: band $band at $temp C and vctrl $vctrl V does not oscillate"
    }
    return [measure::frequency $edges]
}

# one deck for a batch of {temp band vctrl} runs; results go to measured
proc simulate {name runs} {
    global circuit cpu measured
    set control ".control\nset wr_vecnames\nset wr_singlescale\n"
    foreach point $runs {
        append control [run {*}$point]\n
    }
    append control "quit\n.endc\n"
    set log [bench::ngspice [bench::deck $name "$circuit\n$control" {spice/coils.spice}]]
    set cpu [expr {$cpu + [bench::cpu $log]}]
    foreach point $runs {
        lassign $point temp band vctrl
        dict set measured [list $temp $band] $vctrl [tank_frequency {*}$point]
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

# calibration choice, and the band on the other side of the target
proc nearest_band {temp target} {
    global centre
    set distances {}
    for {set band 0} {$band < 16} {incr band} {
        lappend distances [expr {abs([frequency_at $temp $band $centre] - $target)}]
    }
    return [lindex [measure::worst $distances min] 1]
}

proc neighbour_band {temp band target} {
    global centre
    set side [expr {[frequency_at $temp $band $centre] > $target}]
    set candidates {}
    foreach other [list [expr {$band - 1}] [expr {$band + 1}]] {
        if {$other < 0 || $other > 15} {
            continue
        }
        set offset [expr {[frequency_at $temp $other $centre] - $target}]
        if {($offset > 0) != $side} {
            return $other
        }
        lappend candidates [list [expr {abs($offset)}] $other]
    }
    return [lindex [lsort -real -index 0 $candidates] 0 1]
}

# vctrl for the target by interpolation in the first bracket from below, as
# {vctrl residual_hz bound}, where bound is below or above when out of reach
proc solve {temp band target} {
    set points [curve $temp $band]
    set best {}
    foreach {vctrl frequency} $points {
        set residual [expr {abs($frequency - $target)}]
        if {$best eq "" || $residual < $best} {
            set best $residual
        }
    }
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        if {($f0 - $target) * ($f1 - $target) <= 0} {
            if {$f1 == $f0} {
                return [list $v0 $best {}]
            }
            return [list [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}] $best {}]
        }
    }
    if {$target < [lindex $points 1]} {
        return [list [lindex $points 0] $best below]
    }
    return [list [lindex $points end-1] $best above]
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

# every band at mid window, both temperatures
set runs {}
foreach temp $temperatures {
    for {set band 0} {$band < 16} {incr band} {
        lappend runs [list $temp $band $centre]
    }
}
simulate vco_drift_bands $runs

# band chosen at one end of the range, vctrl found at the other
set cases {}
foreach chosen $temperatures service [lreverse $temperatures] {
    foreach target $targets {
        set nearest [nearest_band $chosen $target]
        lappend cases [list $target $chosen $service $nearest nearest]
        lappend cases [list $target $chosen $service [neighbour_band $chosen $nearest $target] neighbour]
    }
}

# coarse points over the reach on every band that a case needs
set runs {}
foreach case $cases {
    lassign $case target chosen service band
    foreach vctrl $grid {
        lappend runs [list $service $band $vctrl]
    }
}
simulate vco_drift_grid [lsort -unique $runs]

# refine each bracket; a case stops once a point lies within the tolerance
for {set round 1} {$round <= $rounds} {incr round} {
    set runs {}
    foreach case $cases {
        lassign $case target chosen service band
        lassign [solve $service $band $target] vctrl residual bound
        set vctrl [expr {round($vctrl * 1000) / 1000.0}]
        if {$bound ne "" || $residual < $tolerance
                || [dict exists $measured [list $service $band] $vctrl]} {
            continue
        }
        lappend runs [list $service $band $vctrl]
    }
    if {[llength $runs] == 0} {
        break
    }
    simulate vco_drift_refine$round [lsort -unique $runs]
}

# results by case
set needed {}
foreach case $cases {
    lassign $case target chosen service band kind
    lassign [solve $service $band $target] vctrl residual bound
    set ghz [format %.2f [expr {$target / 1e9}]]
    set label "target $ghz GHz, $kind band $band chosen at $chosen C"
    switch $bound {
        below {
            puts [format "%s, out of reach at %d C (lowest %.4f GHz), vctrl printed as %s" \
                $label $service [expr {[lowest $service $band] / 1e9}] [lindex $reach 0]]
        }
        above {
            puts [format "%s, out of reach at %d C (highest %.4f GHz), vctrl printed as %s" \
                $label $service [expr {[highest $service $band] / 1e9}] [lindex $reach 1]]
        }
        default {
            puts [format "%s, vctrl %.3f V at %d C (nearest point %.2f MHz off)" \
                $label $vctrl $service [expr {$residual / 1e6}]]
        }
    }
    lappend needed $vctrl
}

# drift at mid window on the band nearest 4.8 GHz, chosen cold
set cold [lindex $temperatures 0]
set hot [lindex $temperatures 1]
set band [nearest_band $cold 4.80e9]
set f_cold [frequency_at $cold $band $centre]
set f_hot [frequency_at $hot $band $centre]
set drift [expr {$f_hot - $f_cold}]

bench::figure vctrl_low_v [tcl::mathfunc::min {*}$needed]
bench::figure vctrl_high_v [tcl::mathfunc::max {*}$needed]
bench::figure drift_mhz [expr {$drift / 1e6}]
bench::figure drift_ppm_c [expr {1e6 * $drift / (($f_cold + $f_hot) / 2) / ($hot - $cold)}]
bench::figure cpu_s $cpu
