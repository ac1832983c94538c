package provide shelq::vco 1.0
package require shelq::bench
package require shelq::measure

namespace eval vco {
    # Start-up from the kick, then a window at each vctrl level of a run. A step
    # of vctrl re-settles within 1 MHz in 0.3 ns, where a new run needs over 2 ns
    # to start, so one run holds up to four levels of a band.
    variable settle 2.5e-9
    variable window 0.8e-9
    variable ramp 0.1e-9
    variable resettle 0.3e-9
    variable most 4
    variable step [expr {1.0 / (50 * 4.8e9)}]
    variable levels {spice/coils.spice}
    variable off_nodes {bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3}
    variable ilfd_code 4
    variable kick 10e-3
    # A start-up run kicks the tank to a few percent of its swing, where the swing
    # grows only if the pair's small-signal gain beats the tank loss.
    variable start_kick 1e-3
    variable start_window {0.5e-9 1.5e-9}
}

# vco with both buffers, their next stages and the real bias leaf
proc vco::circuit {} {
    variable ilfd_code
    set codes {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend codes "vc$bit c$bit 0 [expr {($ilfd_code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    return "
vsup vdd 0 {vdd}
vvco vdd_vco 0 {vdd}
vbufd vdd_bufd 0 {vdd}
vbufi vdd_bufi 0 {vdd}
vstandby standby 0 0
vvco_en vco_en 0 {vdd}
vinj_en inj_bias_en 0 {vdd}
vcp_en cp_en 0 0
.param vctrl_1=0.85 vctrl_2=0.85 vctrl_3=0.85 vctrl_4=0.85 bit0=0 bit1=0 bit2=0 bit3=0 kick=10m
vc vctrl 0 pwl([vco::staircase])
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
[join $codes \n]

xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xvco vdd_vco 0 vco_en ibp_vco vctrl b0 b1 b2 b3 tp tn ct vco
xlvco tp tn ct 0 coil_vco
xbufd vdd_bufd 0 vco_en ibn_bufd tp tn div_p div_n vco_buf_div
xbufi vdd_bufi 0 inj_bias_en ibn_bufi tp tn inj vco_buf_inj

* next stages: the quadrature divider and the ilfd at a mid code
xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2
xilfd vdd 0 standby ibp_ilfd vinj c0 c1 c2 inj ilfd_p ilfd_n ilfd_ct ilfd_cs ilfd
xlilfd ilfd_p ilfd_n ilfd_ct 0 coil_ilfd
xlb ilfd_cs 0 0 coil_lb

* pump bias and preset are unused here
xload_cp ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
cload_preset vpreset 0 1p

* Start-up kick, one 50 ps pulse into one tank side. At 10 mA the swing starts
* at about half its final value and the tank is within 3 MHz of its settled
* frequency from 2.5 ns at tt. 1 mA left band 15 25 MHz low from 2 to 4 ns.
ikick tp 0 pulse(0 {kick} 0 10p 10p 50p 1)
.option method=trap
"
}

proc vco::bits {band} {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        error "vco: band must be 0 to 15, not \"$band\""
    }
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit = [expr {($band >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# start and stop of the window of each of count levels
proc vco::windows {count} {
    variable settle
    variable window
    variable ramp
    variable resettle
    variable most
    if {![string is integer -strict $count] || $count < 1 || $count > $most} {
        error "vco: a run holds 1 to $most vctrl levels, not \"$count\""
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$settle + $k * ($window + $ramp + $resettle)}]
        lappend result [list $start [expr {$start + $window}]]
    }
    return $result
}

# vctrl held at each level through its window, then ramped to the next
proc vco::staircase {} {
    variable ramp
    variable most
    set points "0 {vctrl_1}"
    set k 1
    foreach span [vco::windows $most] {
        lassign $span start stop
        append points " [format %.4e $stop] {vctrl_$k}"
        if {$k < $most} {
            append points " [format %.4e [expr {$stop + $ramp}]] {vctrl_[expr {$k + 1}]}"
        }
        incr k
    }
    return $points
}

# Every run is rebuilt by reset, because a source changed by alter kept the
# previous run's state and could settle the tank into another mode. Reset also
# reloads the header's .temp, so a temperature is set after it.
proc vco::run {band vctrls path vectors {temp {}}} {
    variable settle
    variable step
    variable most
    variable kick
    set count [llength $vctrls]
    set stop [lindex [vco::windows $count] end 1]
    set lines [list [vco::bits $band] "alterparam kick = [format %g $kick]"]
    for {set k 0} {$k < $most} {incr k} {
        set level [lindex $vctrls [expr {min($k, $count - 1)}]]
        lappend lines "alterparam vctrl_[expr {$k + 1}] = [measure::number $level vctrl]"
    }
    lappend lines reset
    if {$temp ne ""} {
        lappend lines "option temp=$temp"
    }
    lappend lines "tran $step [format %.4e $stop] $settle $step" "rusage time"
    lappend lines "let vdiff = v(tp) - v(tn)" "wrdata $path $vectors"
    return [join $lines \n]
}

# One level alone from a small kick, to judge start-up where a staircase
# window does not grow. A fall there can be the swing re-settling after the
# step, which a run from rest cannot show.
proc vco::start_run {band vctrl path {temp {}}} {
    variable step
    variable most
    variable start_kick
    variable start_window
    set level [measure::number $vctrl vctrl]
    set lines [list [vco::bits $band] "alterparam kick = [format %g $start_kick]"]
    for {set k 1} {$k <= $most} {incr k} {
        lappend lines "alterparam vctrl_$k = $level"
    }
    lappend lines reset
    if {$temp ne ""} {
        lappend lines "option temp=$temp"
    }
    lappend lines "tran $step [format %.4e [lindex $start_window 1]] 0 $step" "rusage time"
    lappend lines "let vdiff = v(tp) - v(tn)" "wrdata $path vdiff"
    return [join $lines \n]
}

# Growth of the differential swing inside a window, as {rate_per_s swing_v},
# the swing taken at the end of the window.
proc vco::growth {data span what} {
    set window [vco::slice $data $span]
    if {[catch {measure::half_swings [dict get $window time] [dict get $window vdiff] 0} swings]} {
        error "vco: $what has no swing to judge: $swings"
    }
    return [measure::growth $swings]
}

# A point oscillates if its swing grows in its staircase window, or else if it
# grows in its own run from a small kick.
proc vco::oscillates {window_rate {start_rate {}}} {
    if {[measure::number $window_rate "window growth"] > 0} {
        return 1
    }
    if {$start_rate eq ""} {
        error "vco: a swing that falls in its window needs a start-up run"
    }
    return [expr {[measure::number $start_rate "start-up growth"] > 0}]
}

# Frequencies of the points that oscillate, in rising vctrl, from dicts by vctrl
# of frequency, window growth and start-up growth where a start-up run was made.
proc vco::live_frequencies {frequencies rates starts} {
    set result {}
    foreach vctrl [lsort -real [dict keys $frequencies]] {
        if {![dict exists $rates $vctrl]} {
            error "vco: no growth at vctrl $vctrl V"
        }
        set start {}
        if {[dict exists $starts $vctrl]} {
            set start [dict get $starts $vctrl]
        }
        if {[vco::oscillates [dict get $rates $vctrl] $start]} {
            lappend result [measure::number [dict get $frequencies $vctrl] "frequency at $vctrl V"]
        }
    }
    return $result
}

# preset that the bias leaf gives at each temperature, in mV steps, where an
# empty temperature is the corner's own
proc vco::presets {name temps} {
    variable levels
    set lines {}
    foreach temp $temps {
        lappend lines reset
        if {$temp ne ""} {
            lappend lines "option temp=$temp"
        }
        lappend lines op "print v(vpreset)"
    }
    set control ".control\n[join $lines \n]\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck $name "[vco::circuit]\n$control" $levels]]
    return [vco::preset_levels $log [llength $temps]]
}

# the preset levels printed in a log, one for each of count operating points
proc vco::preset_levels {log count} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*v\(vpreset\)\s*=\s*(\S+)} $line -> value]} {
            lappend values [format %.3f [measure::number $value preset]]
        }
    }
    if {[llength $values] != $count} {
        error "vco: [llength $values] preset levels in the log, $count expected"
    }
    return $values
}

# the part of a record inside one window
proc vco::slice {data span} {
    lassign $span start stop
    set keep {}
    set index 0
    foreach time [dict get $data time] {
        if {$time >= $start && $time <= $stop} {
            lappend keep $index
        }
        incr index
    }
    if {[llength $keep] < 2} {
        error "vco: the record holds no window from $start to $stop s"
    }
    set first [lindex $keep 0]
    set last [lindex $keep end]
    set result [dict create]
    dict for {name values} $data {
        dict set result $name [lrange $values $first $last]
    }
    return $result
}

# tank frequency in each window of a staircase record
proc vco::level_frequencies {data count what} {
    set result {}
    foreach span [vco::windows $count] {
        lappend result [vco::tank_frequency [vco::slice $data $span] "$what, window from [lindex $span 0] s"]
    }
    return $result
}

# one deck of runs, returning the summed analysis time
proc vco::simulate {name runs} {
    variable levels
    set control ".control\nset wr_vecnames\nset wr_singlescale\n[join $runs \n]\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck $name "[vco::circuit]\n$control" $levels]]
    return [bench::cpu $log]
}

proc vco::off_vectors {} {
    variable off_nodes
    set vectors {}
    foreach node $off_nodes {
        lappend vectors v(xvco.$node)
    }
    return $vectors
}

proc vco::tank_frequency {data what} {
    set edges [measure::crossings [dict get $data time] [dict get $data vdiff] 0 rise]
    if {[llength $edges] < 3} {
        error "vco: $what does not oscillate"
    }
    return [measure::frequency $edges]
}

# peak and trough of the bank nodes whose bits are low
proc vco::off_extremes {data band} {
    variable off_nodes
    set peak {}
    set trough {}
    foreach node $off_nodes {
        set bit [string index $node end]
        if {($band >> $bit) & 1} {
            continue
        }
        set values [measure::numbers [dict get $data v(xvco.$node)] $node]
        set high [tcl::mathfunc::max {*}$values]
        set low [tcl::mathfunc::min {*}$values]
        if {$peak eq "" || $high > $peak} {
            set peak $high
        }
        if {$trough eq "" || $low < $trough} {
            set trough $low
        }
    }
    return [list $peak $trough]
}

# kvco in Hz/V by central differences over a dict of vctrl and frequency
proc vco::kvco {frequencies vctrl {half 0.1}} {
    set below [format %.2f [expr {$vctrl - $half}]]
    set above [format %.2f [expr {$vctrl + $half}]]
    foreach point [list $below $above] {
        if {![dict exists $frequencies $point]} {
            error "vco: no frequency at vctrl $point V"
        }
    }
    return [expr {([dict get $frequencies $above] - [dict get $frequencies $below]) / (2 * $half)}]
}

# vctrl for a target on a curve {vctrl frequency ...} in rising vctrl, as
# {vctrl residual_hz bound}. The first bracket from below is taken, with the
# inverse quadratic through it and its nearer neighbour that keeps the three
# in order, where that stays inside the bracket. Bound is below or above when
# no pair of points brackets the target.
proc vco::solve {points target} {
    set points [measure::numbers $points "curve points"]
    set target [measure::number $target target]
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "vco: a curve needs two or more pairs of vctrl and frequency"
    }
    set voltages {}
    set frequencies {}
    foreach {vctrl frequency} $points {
        if {[llength $voltages] && $vctrl <= [lindex $voltages end]} {
            error "vco: curve points must rise in vctrl, $vctrl V follows [lindex $voltages end] V"
        }
        lappend voltages $vctrl
        lappend frequencies $frequency
    }
    set residual [tcl::mathfunc::min {*}[lmap frequency $frequencies {expr {abs($frequency - $target)}}]]
    set last [expr {[llength $voltages] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        lassign [lrange $voltages $k $k+1] v0 v1
        lassign [lrange $frequencies $k $k+1] f0 f1
        if {($f0 - $target) * ($f1 - $target) > 0} {
            continue
        }
        if {$f1 == $f0} {
            return [list $v0 $residual {}]
        }
        set vctrl [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        set side {}
        set gap Inf
        if {$k > 0 && ([lindex $frequencies $k-1] - $f0) * ($f1 - $f0) < 0} {
            set side [expr {$k - 1}]
            set gap [expr {$v0 - [lindex $voltages $side]}]
        }
        if {$k + 2 <= $last && ([lindex $frequencies $k+2] - $f1) * ($f1 - $f0) > 0
                && [lindex $voltages $k+2] - $v1 < $gap} {
            set side [expr {$k + 2}]
        }
        if {$side ne ""} {
            set f2 [lindex $frequencies $side]
            set v2 [lindex $voltages $side]
            set curved [expr {$v0 * ($target - $f1) * ($target - $f2) / (($f0 - $f1) * ($f0 - $f2))
                + $v1 * ($target - $f0) * ($target - $f2) / (($f1 - $f0) * ($f1 - $f2))
                + $v2 * ($target - $f0) * ($target - $f1) / (($f2 - $f0) * ($f2 - $f1))}]
            if {$curved >= $v0 && $curved <= $v1} {
                set vctrl $curved
            }
        }
        return [list $vctrl $residual {}]
    }
    if {$target < [lindex $frequencies 0]} {
        return [list [lindex $voltages 0] $residual below]
    }
    return [list [lindex $voltages end] $residual above]
}

# The bank as a list of sixteen frequencies from a dict of sampled bands,
# straight between samples, and the bands whose estimate lies within two of
# the largest steps a band of low..high. Frequencies must fall as the band
# rises, as the logic's search assumes, so that no band between two samples
# can lie outside them.
proc vco::bank_estimate {samples low high} {
    set bands [lsort -integer [dict keys $samples]]
    if {[llength $bands] < 2 || [lindex $bands 0] != 0 || [lindex $bands end] != 15} {
        error "vco: a bank estimate needs samples of bands 0 and 15"
    }
    set step 0.0
    foreach lower [lrange $bands 0 end-1] upper [lrange $bands 1 end] {
        set f0 [measure::number [dict get $samples $lower] "band $lower frequency"]
        set f1 [measure::number [dict get $samples $upper] "band $upper frequency"]
        if {$f1 >= $f0} {
            error "vco: band $upper at [format %.6g $f1] Hz is not below band $lower at [format %.6g $f0] Hz"
        }
        set step [expr {max($step, ($f0 - $f1) / ($upper - $lower))}]
    }
    set estimate {}
    set index 0
    for {set band 0} {$band < 16} {incr band} {
        while {[lindex $bands $index+1] < $band} {
            incr index
        }
        set lower [lindex $bands $index]
        set upper [lindex $bands $index+1]
        set f0 [dict get $samples $lower]
        set f1 [dict get $samples $upper]
        lappend estimate [expr {$f0 + ($f1 - $f0) * ($band - $lower) / double($upper - $lower)}]
    }
    set near {}
    set band 0
    foreach frequency $estimate {
        if {$frequency >= $low - 2 * $step && $frequency <= $high + 2 * $step} {
            lappend near $band
        }
        incr band
    }
    return [list $estimate $near]
}

# Bands the count can pick, nearest first. A count is off by less than one
# either way, so another band whose distance to the target is within two
# counts of the nearest one can win.
proc vco::chosen_bands {frequencies target resolution} {
    set distances {}
    foreach frequency [measure::numbers $frequencies frequencies] {
        lappend distances [expr {abs($frequency - $target)}]
    }
    lassign [measure::worst $distances min] nearest first
    set bands [list $first]
    set band 0
    foreach distance $distances {
        if {$band != $first && $distance - $nearest < 2 * $resolution} {
            lappend bands $band
        }
        incr band
    }
    return $bands
}

# Targets in low..high for which each band can be picked, as a list of
# {band first last}. A band can win up to one count beyond the midpoint to
# each neighbour in frequency.
proc vco::target_ranges {frequencies low high resolution} {
    set frequencies [measure::numbers $frequencies frequencies]
    set order [lsort -real -indices $frequencies]
    set count [llength $order]
    set ranges {}
    for {set rank 0} {$rank < $count} {incr rank} {
        set band [lindex $order $rank]
        set frequency [lindex $frequencies $band]
        set first $low
        set last $high
        if {$rank > 0} {
            set below [lindex $frequencies [lindex $order $rank-1]]
            set first [expr {max($low, ($frequency + $below) / 2 - $resolution)}]
        }
        if {$rank < $count - 1} {
            set above [lindex $frequencies [lindex $order $rank+1]]
            set last [expr {min($high, ($frequency + $above) / 2 + $resolution)}]
        }
        if {$first <= $last} {
            lappend ranges [list $band $first $last]
        }
    }
    return [lsort -integer -index 0 $ranges]
}

# Margin of a target inside the bank at the preset, in bands: the count of
# bands on the short side of the target, less one. At zero the nearest band
# can be an end band, and a negative margin means the bank does not bracket
# the target, where the logic sets band_fail.
proc vco::preset_margin {frequencies target} {
    set below 0
    set above 0
    foreach frequency [measure::numbers $frequencies frequencies] {
        if {$frequency < $target} {
            incr below
        } else {
            incr above
        }
    }
    if {$below + $above < 2} {
        error "vco: a bank needs at least two bands"
    }
    return [expr {min($below, $above) - 1}]
}

# steps between neighbouring bands in frequency order, in counts of count_hz
proc vco::preset_steps {frequencies count_hz} {
    set sorted [lsort -real [measure::numbers $frequencies frequencies]]
    set count_hz [measure::number $count_hz "count size"]
    if {[llength $sorted] < 2 || $count_hz <= 0} {
        error "vco: steps need two bands and a positive count size"
    }
    set steps {}
    foreach lower [lrange $sorted 0 end-1] upper [lrange $sorted 1 end] {
        lappend steps [expr {($upper - $lower) / $count_hz}]
    }
    return $steps
}
