package provide shelq::ilfd 1.0
package require shelq::bench
package require shelq::measure

namespace eval ilfd {
    # the injected window is centred 0.56 % below four times the free-running
    # frequency at tt, on it at ss and 1.1 % below at ff, so the target is set
    # where the shifted edges at tt leave equal margin to both rows
    variable target_hz 1.208e9
    variable accept 0.012
    variable window_cycles 1024

    # free runs at 10 ps: at the former 20 ps the trapezoidal rule ran the tank 0.15 %
    # slow against the locking runs (0.03 % at 10 ps), which moved every calibration
    # offset by as much
    variable free_stop 18e-9
    variable free_from 8e-9
    variable free_step 10e-12
    variable lock_step 4e-12
    variable drift_limit 0.1
    variable span 0.06
    variable steps 6

    # Outside runs count slips after slip_settle over 2.2 slip periods of Adler's law
    # (the ILFD slips faster), within the two run limits. Confirming runs judge
    # judge_slips slip periods at the resolution after judge_settle.
    variable slip_settle 10e-9
    variable slip_run {25e-9 70e-9}
    variable judge_settle 12e-9
    variable judge_slips 3
    variable guard 0.004
    variable near 0.0025
    variable near_guard 0.002
    variable prior {ilfd {-0.045 0.033} open {-0.02 0.017}}
    variable shape {}
    variable trials {}
    variable probes {}

    variable band 8
    variable cpu 0.0
    variable free
    array set free {}
    variable drive {}
    variable vgs_peak {}
    variable gate_probe 1
    variable levels {spice/coils.spice}

    # the injection: vco_buf_inj from the tank (buffer_drive) or its
    # thevenin equivalent set in source (source_drive)
    variable injector ilfd::buffer_drive
    variable source {}

    variable bias_off "vvco_en vco_en 0 0
xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias"
}

# count of cnt_clk (ilfd / 16) over the window of clk (reference / 2)
proc ilfd::count {frequency fref} {
    variable window_cycles
    return [expr {$frequency / 16.0 * $window_cycles * 2.0 / $fref}]
}

proc ilfd::target_count {fref} {
    variable target_hz
    return [expr {round([ilfd::count $target_hz $fref])}]
}

proc ilfd::run {name body} {
    variable cpu
    variable levels
    set log [bench::ngspice [bench::deck $name $body $levels]]
    set cpu [expr {$cpu + [bench::cpu $log]}]
    return $log
}

proc ilfd::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "ilfd: code must be 0 to 7: $code"
    }
    set lines {}
    foreach bit {0 1 2} {
        lappend lines "vc$bit c$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return [join $lines \n]
}

# ilfd leaf with C1 left out, for the range without the 2f feedback
proc ilfd::open_leaf {} {
    return [regsub -nocase {^\.subckt ilfd } [ilfd::without_feedback [ilfd::leaf]] {.subckt ilfd_open }]
}

# the ilfd subcircuit of the netlist under test, schematic or extracted
proc ilfd::leaf {} {
    set in [open [bench::env netlist]]
    set text [read $in]
    close $in
    if {![regexp -nocase {\n(\.subckt ilfd .*?\n\.ends)} $text -> leaf]} {
        error "ilfd: no ilfd subcircuit in [bench::env netlist]"
    }
    return $leaf
}

# C1 is the one MIM between a and cs; an extraction also has wiring capacitance across its plates
proc ilfd::without_feedback {leaf} {
    set lines {}
    set removed 0
    foreach line [split $leaf \n] {
        set words [regexp -inline -all {\S+} $line]
        set nodes [lsort -dictionary [string tolower [lrange $words 1 2]]]
        if {$nodes eq {a cs}} {
            set element [string tolower [string index [lindex $words 0] 0]]
            if {$element eq "x" && [string match -nocase *cap_mim_m3_1 [lindex $words 3]]} {
                incr removed
                continue
            }
            if {$element eq "c"} {
                continue
            }
        }
        lappend lines $line
    }
    if {$removed != 1} {
        error "ilfd: C1 not found once in the ilfd leaf"
    }
    return [join $lines \n]
}

# ilfd at a code with its next stages, loaded as in the loop
proc ilfd::chain {code leaf {injector {}}} {
    if {$injector eq ""} {
        set injector $ilfd::injector
    }
    return "
vsup vdd 0 {vdd}
vilfd vdd_ilfd 0 {vdd}
vstandby standby 0 0
vinj_en inj_bias_en 0 {vdd}
vcp_en cp_en 0 0
[ilfd::bits $code]

[{*}$injector front]
xilfd vdd_ilfd 0 standby ibp_ilfd vinj c0 c1 c2 inj tp tn ct cs $leaf
xlilfd tp tn ct 0 coil_ilfd
xlb cs 0 0 coil_lb
vbuf vdd_buf 0 {vdd}
xbuf vdd_buf 0 standby tp tn clk ilfd_buf
xdiv vdd 0 0 clk div2 tspc_div2

* tank kick
ikick tp 0 pulse(0 1m 0.1n 20p 20p 0.3n 1)
"
}

proc ilfd::open_extra {leaf} {
    if {$leaf eq "ilfd"} {
        return ""
    }
    return [ilfd::open_leaf]
}

# vco_buf_inj driven from the vco tank; the vco is held off while free-running
proc ilfd::buffer_drive {part {fin 0}} {
    variable bias_off
    switch -- $part {
        front {
            return "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj"
        }
        free {
            return "$bias_off
vctrl vctrl 0 0.85
xvco vdd 0 vco_en ibp_vco vctrl 0 0 0 vdd vco_p vco_n vco_ct vco
xlvco vco_p vco_n vco_ct 0 coil_vco
xbufd vdd 0 vco_en ibn_bufd vco_p vco_n div_p div_n vco_buf_div
xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2
"
        }
        hold {
            set common [dict get [ilfd::drive] common]
            return "$bias_off
vtp vco_p 0 $common
vtn vco_n 0 $common"
        }
        inject {
            set drive [ilfd::drive]
            set amplitude [dict get $drive amplitude]
            set common [dict get $drive common]
            return "$bias_off
vtp stp 0 sin($common $amplitude $fin)
vtn stn 0 sin($common [expr {-$amplitude}] $fin)
rtp stp vco_p 50
rtn stn vco_n 50"
        }
    }
    error "ilfd: no drive part $part"
}

# vco_buf_inj replaced by its output: a sine at the output common mode in series
# with the output resistance, or the dc output with no swing while free-running
proc ilfd::source_drive {part {fin 0}} {
    variable source
    foreach key {amplitude common rest resistance} {
        if {![dict exists $source $key] || ![string is double -strict [dict get $source $key]]} {
            error "ilfd: source drive has no $key"
        }
    }
    if {[dict get $source resistance] <= 0 || [dict get $source amplitude] <= 0} {
        error "ilfd: source drive needs a positive amplitude and resistance"
    }
    variable bias_off
    set series "rdrive sdrive inj [dict get $source resistance]"
    switch -- $part {
        front {
            return ""
        }
        free - hold {
            return "$bias_off
vdrive sdrive 0 [dict get $source rest]
$series
"
        }
        inject {
            return "$bias_off
vdrive sdrive 0 sin([dict get $source common] [dict get $source amplitude] $fin)
$series"
        }
    }
    error "ilfd: no drive part $part"
}

# transient at a fixed step that writes the listed vectors
proc ilfd::recording {step stop path vectors {measures {}}} {
    return ".option method=trap
.tran $step $stop 0 $step
.control
set wr_vecnames
set wr_singlescale
run
$measures
wrdata $path $vectors
rusage
.endc
"
}

# Source amplitude that gives the wanted fundamental swing at inj with the ilfd as its load,
# at four times the free-running frequency of the code; two passes, the load being nearly linear.
proc ilfd::thevenin {code swing} {
    variable source
    variable lock_step
    set fin [expr {4 * [ilfd::free_frequency $code]}]
    set stop 12e-9
    set from 6e-9
    dict set source amplitude $swing
    for {set pass 1} {$pass <= 2} {incr pass} {
        set name thevenin_${code}_$pass
        set path [file join [bench::dir] $name.txt]
        set body "[ilfd::chain $code ilfd]
[ilfd::source_drive inject $fin]
[ilfd::recording $lock_step $stop $path v(inj)]"
        ilfd::run $name $body
        set data [measure::read_wrdata $path]
        set times {}
        set values {}
        foreach time [dict get $data time] value [dict get $data v(inj)] {
            if {$time >= $from} {
                lappend times $time
                lappend values $value
            }
        }
        set delivered [measure::tone_amplitude $times $values $fin]
        if {$delivered <= 0} {
            error "ilfd: no swing at inj from the source drive"
        }
        dict set source amplitude [expr {[dict get $source amplitude] * $swing / $delivered}]
    }
    return [dict create amplitude [dict get $source amplitude] delivered $delivered]
}

# the injection held without swing, as during calibration
proc ilfd::free_deck {code leaf} {
    variable injector
    return "[ilfd::chain $code $leaf]
[ilfd::open_extra $leaf]
[{*}$injector free]"
}

proc ilfd::free_frequency {code {leaf ilfd}} {
    variable free
    variable free_stop
    variable free_from
    variable free_step
    set key [expr {$leaf eq "ilfd" ? $code : "${leaf}_$code"}]
    if {[info exists free($key)]} {
        return $free($key)
    }
    set name free_$key
    set path [file join [bench::dir] $name.txt]
    set currents "meas tran ilfd_current avg i(vilfd) from=$free_from to=$free_stop
meas tran buffer_current avg i(vbuf) from=$free_from to=$free_stop"
    set body "[ilfd::free_deck $code $leaf]
[ilfd::recording $free_step $free_stop $path v(clk) $currents]"
    set log [ilfd::run $name $body]
    set data [measure::read_wrdata $path]
    set edges [measure::crossings [dict get $data time] [dict get $data v(clk)] [expr {[bench::env vdd] / 2}] rise]
    set free($key) [ilfd::free_rate $edges $free_from]
    set free(current_$key) [expr {-[bench::meas $log ilfd_current]}]
    set free(buffer_$key) [expr {-[bench::meas $log buffer_current]}]
    return $free($key)
}

# Frequency over an even count of periods from the given time: the divider load
# lengthens every other period, by about 1.6 % at tt.
proc ilfd::free_rate {edges from} {
    set late {}
    foreach edge [measure::numbers $edges edges] {
        if {$edge >= $from} {
            lappend late $edge
        }
    }
    if {[llength $late] < 9} {
        error "ilfd: [llength $late] edges after [format %.0f [expr {$from * 1e9}]] ns, the ilfd did not oscillate"
    }
    if {[llength $late] % 2 == 0} {
        set late [lrange $late 0 end-1]
    }
    return [measure::frequency $late]
}

# the logic's choice: least count error, accepted within 1.2 % of the target
proc ilfd::calibrate {fref} {
    variable accept
    variable target_hz
    set target [ilfd::target_count $fref]
    set best {}
    for {set code 0} {$code < 8} {incr code} {
        set frequency [ilfd::free_frequency $code]
        set error [expr {[ilfd::count $frequency $fref] - $target}]
        if {$best eq "" || abs($error) < abs([dict get $best error])} {
            set best [dict create code $code free_hz $frequency error $error]
        }
    }
    set offset [expr {[dict get $best error] / $target}]
    if {abs($offset) > $accept} {
        error "ilfd: no ILFD code within 1.2 % at [format %.1f [expr {$fref / 1e6}]] MHz\
                (best code [dict get $best code], [format %+.2f [expr {100 * $offset}]] %)"
    }
    return [dict create code [dict get $best code] free_hz [dict get $best free_hz] \
            target_hz $target_hz target_count $target offset_pct [expr {100 * $offset}]]
}

# the running vco on a band through vco_buf_inj into the ilfd, loaded as in the loop
proc ilfd::vco_circuit {band vctrl code} {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        error "ilfd: band must be 0 to 15: $band"
    }
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($band >> $bit) & 1 ? "vdd" : 0}]
    }
    return "[ilfd::chain $code ilfd ilfd::buffer_drive]
vvco_en vco_en 0 {vdd}
vctrl vctrl 0 $vctrl
xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xvco vdd 0 vco_en ibp_vco vctrl [join $bits { }] vco_p vco_n vco_ct vco
xlvco vco_p vco_n vco_ct 0 coil_vco
xbufd vdd 0 vco_en ibn_bufd vco_p vco_n div_p div_n vco_buf_div
xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2
ivkick vco_p 0 pulse(0 1m 0 10p 10p 50p 1)"
}

# vco tank swing and common mode at the corner, band 8 at 0.85 V, loaded as in the loop
proc ilfd::drive {} {
    variable drive
    variable band
    if {$drive ne ""} {
        return $drive
    }
    set path [file join [bench::dir] vco_swing.txt]
    set body "[ilfd::vco_circuit $band 0.85 3]
.option method=trap
.tran 4p 16n 0 4p
.control
set wr_vecnames
set wr_singlescale
run
meas tran early_max max v(vco_p) from=12n to=14n
meas tran early_min min v(vco_p) from=12n to=14n
meas tran swing_max max v(vco_p) from=14n to=16n
meas tran swing_min min v(vco_p) from=14n to=16n
meas tran common avg v(vco_p) from=14n to=16n
let vdiff = v(vco_p) - v(vco_n)
wrdata $path vdiff
rusage
.endc
"
    set log [ilfd::run vco_swing $body]
    set data [measure::read_wrdata $path]
    set edges [measure::crossings [dict get $data time] [dict get $data vdiff] 0 rise]
    set amplitude [expr {([bench::meas $log swing_max] - [bench::meas $log swing_min]) / 2}]
    set early [expr {([bench::meas $log early_max] - [bench::meas $log early_min]) / 2}]
    if {$amplitude < 0.1} {
        error "ilfd: vco did not start for the swing measurement"
    }

    # a swing still growing by 3 % over the last 4 ns has not settled
    if {abs($amplitude - $early) > 0.03 * $amplitude} {
        error "ilfd: vco swing still settling ([format %.3f $early] V, then [format %.3f $amplitude] V)"
    }
    set drive [dict create amplitude $amplitude common [bench::meas $log common] \
            vco_hz [measure::frequency $edges]]
    return $drive
}

# one locking run at fin: the deck, its edges and their verdict
proc ilfd::trial {code fin leaf settle stop} {
    variable lock_step
    variable vgs_peak
    variable gate_probe
    variable injector
    variable probes
    variable trials
    set name lock_${leaf}_${code}_[format %.0f [expr {$fin / 1e5}]]_[format %.0f [expr {$stop * 1e9}]]
    set path [file join [bench::dir] $name.txt]

    # gate swing and the bank's off nodes, read once a code from a run that locks
    set probe ""
    set nodes {}
    if {$gate_probe && $leaf eq "ilfd" && ![dict exists $probes $code]} {
        set nodes [ilfd::off_bits $code]
        append probe "let vgs3 = v(xilfd.g) - v(tp)\nmeas tran m3_vgs_peak max vgs3 from=$settle to=$stop\n"
        foreach node $nodes {
            append probe "meas tran peak_$node max v(xilfd.$node) from=$settle to=$stop\n"
            append probe "meas tran trough_$node min v(xilfd.$node) from=$settle to=$stop\n"
        }
    }
    set body "[ilfd::chain $code $leaf]
[ilfd::open_extra $leaf]
[{*}$injector inject $fin]
[ilfd::recording $lock_step $stop $path v(clk) $probe]"
    set log [ilfd::run $name $body]
    set data [measure::read_wrdata $path]
    set edges [measure::crossings [dict get $data time] [dict get $data v(clk)] [expr {[bench::env vdd] / 2}] rise]
    set verdict [ilfd::classify $edges $fin $settle $stop]
    dict set verdict code $code
    dict set verdict leaf $leaf
    dict set verdict stop $stop
    lappend trials $verdict

    if {$probe ne "" && [dict get $verdict state] eq "locked"} {
        set peak -Inf
        set trough Inf
        foreach node $nodes {
            set peak [expr {max($peak, [bench::meas $log peak_$node])}]
            set trough [expr {min($trough, [bench::meas $log trough_$node])}]
        }
        dict set probes $code [dict create peak $peak trough $trough code $code]
        dict set vgs_peak $code [bench::meas $log m3_vgs_peak]
    }
    return $verdict
}

# phase of each edge against the grid of fin/4, in output cycles, from the first edge
proc ilfd::phases {edges period} {
    set edges [measure::increasing $edges edges]
    set period [measure::number $period period]
    if {$period <= 0} {
        error "ilfd: period must be positive: $period"
    }
    set first [lindex $edges 0]
    set result {}
    set count 0
    foreach edge $edges {
        lappend result [expr {($edge - $first) / $period - $count}]
        incr count
    }
    return $result
}

# A run is locked when its phase stays bounded after the settling time, slipping when
# it passes at least two slips, and undecided otherwise. A slip is one input cycle, a
# quarter of an output cycle. The beat is fin - 4 f_out, negative below the window.
proc ilfd::classify {edges fin settle stop} {
    set fin [measure::number $fin "input frequency"]
    set period [expr {4.0 / $fin}]
    set judge [expr {$stop - $settle}]
    if {$judge <= 0} {
        error "ilfd: no time left to judge after $settle s of settling"
    }
    set late {}
    foreach edge [measure::numbers $edges edges] {
        if {$edge >= $settle && $edge <= $stop} {
            lappend late $edge
        }
    }
    if {[llength $late] < 0.5 * $judge / $period} {
        error "ilfd: [llength $late] output edges in [format %.1f [expr {$judge * 1e9}]] ns at\
                [format %.4f [expr {$fin / 1e9}]] GHz, the divider is not running"
    }
    set result [dict create fin $fin state undecided beat 0.0]
    if {[ilfd::bounded $late $period $judge]} {
        dict set result state locked
        return $result
    }

    # pairs of edges cancel the odd-even step of the divider load
    set phases [ilfd::phases $late $period]
    set times {}
    set slips {}
    foreach a [lrange $late 0 end-1] b [lrange $late 1 end] p [lrange $phases 0 end-1] q [lrange $phases 1 end] {
        lappend times [expr {($a + $b) / 2}]
        lappend slips [expr {2 * ($p + $q)}]
    }
    if {![catch {ilfd::slip_frequency $times $slips} beat]} {
        dict set result state slipping
        dict set result beat $beat
    }
    return $result
}

# Beat from the phase in slips. A level where the phase moves fast is passed once each
# slip, so the time between its first and last passing spans whole slips. Every level
# of a step at least half as fast as the fastest is tried, and the one passed most
# often wins, because a run can end just before the fastest level comes round again.
proc ilfd::slip_frequency {times slips} {
    set times [measure::increasing $times times]
    set slips [measure::numbers $slips slips]
    if {[llength $times] != [llength $slips]} {
        error "ilfd: [llength $times] times against [llength $slips] phases"
    }
    set total [expr {[lindex $slips end] - [lindex $slips 0]}]
    set direction [expr {$total >= 0 ? 1 : -1}]
    set steps {}
    foreach a [lrange $slips 0 end-1] b [lrange $slips 1 end] {
        lappend steps [list [expr {$direction * ($b - $a)}] [expr {($a + $b) / 2}]]
    }
    set steps [lsort -real -decreasing -index 0 $steps]
    set fastest [lindex $steps 0 0]
    if {$fastest <= 0} {
        error "ilfd: the phase does not move"
    }

    set passed {}
    foreach step $steps {
        lassign $step speed level
        if {$speed < 0.5 * $fastest} {
            break
        }
        set here [ilfd::passings $times $slips $direction $level]
        if {[llength $here] > [llength $passed]} {
            set passed $here
        }
    }
    if {[llength $passed] < 4} {
        error "ilfd: fewer than two passings of one phase, no whole slip"
    }
    lassign [lrange $passed 0 1] first start
    lassign [lrange $passed end-1 end] last end
    return [expr {$direction * ($last - $first) / ($end - $start)}]
}

# passings of level + k slips in the direction of the drift, first time each, as k and time
proc ilfd::passings {times slips direction level} {
    set passed {}
    set previous [expr {$direction * ([lindex $slips 0] - $level)}]
    set before [lindex $times 0]
    set reached [expr {int(floor($previous))}]
    foreach time [lrange $times 1 end] slip [lrange $slips 1 end] {
        set now [expr {$direction * ($slip - $level)}]
        while {$now >= $reached + 1 && $now > $previous} {
            incr reached
            set fraction [expr {($reached - $previous) / ($now - $previous)}]
            lappend passed $reached [expr {$before + $fraction * ($time - $before)}]
        }
        set previous $now
        set before $time
    }
    return $passed
}

# Edge from one run outside it. Near a saddle-node edge the beat follows
# beat^2 = d (2 half + d) for a distance d beyond the edge, half being half the range.
proc ilfd::beat_edge {fin beat half} {
    set fin [measure::number $fin "input frequency"]
    set beat [measure::number $beat beat]
    set half [measure::number $half "half range"]
    if {$half <= 0 || $fin <= 0} {
        error "ilfd: input frequency and half range must be positive"
    }
    if {$beat == 0} {
        error "ilfd: no beat, the run is not outside an edge"
    }
    set distance [expr {sqrt($half * $half + $beat * $beat) - $half}]
    return [expr {$beat < 0 ? $fin + $distance : $fin - $distance}]
}

# window centre and half range from a run below and a run above it (Adler)
proc ilfd::adler {low_fin low_beat high_fin high_beat} {
    foreach name {low_fin low_beat high_fin high_beat} {
        set $name [measure::number [set $name] [string map {_ " "} $name]]
    }
    if {$low_beat >= 0 || $high_beat <= 0} {
        error "ilfd: the run below must beat negative and the run above positive"
    }
    if {$low_fin >= $high_fin} {
        error "ilfd: the run below is not below the run above"
    }
    set centre [expr {($low_fin + $high_fin) / 2
        + ($low_beat ** 2 - $high_beat ** 2) / (2 * ($high_fin - $low_fin))}]
    set square [expr {($centre - $low_fin) ** 2 - $low_beat ** 2}]
    if {$centre <= $low_fin || $centre >= $high_fin || $square <= 0} {
        error "ilfd: the beats of the two runs fit no window"
    }
    set half [expr {sqrt($square)}]
    return [dict create centre $centre half $half low [expr {$centre - $half}] high [expr {$centre + $half}]]
}

# Edge from two runs outside it on one side, the law's slope left free:
# beat^2 = a d + d^2 at both gives a quadratic in the nearer distance.
proc ilfd::two_beats {near_fin near_beat far_fin far_beat} {
    foreach name {near_fin near_beat far_fin far_beat} {
        set $name [measure::number [set $name] [string map {_ " "} $name]]
    }
    if {$near_beat == 0 || $near_beat * $far_beat <= 0} {
        error "ilfd: two beats of one edge must have one sign"
    }
    set sign [expr {$near_beat > 0 ? 1 : -1}]
    set step [expr {$sign * ($far_fin - $near_fin)}]
    if {$step <= 0 || abs($far_beat) <= abs($near_beat)} {
        error "ilfd: the far run must lie further out and beat faster"
    }
    set near_square [expr {$near_beat ** 2}]
    set linear [expr {$near_square - $far_beat ** 2 + $step ** 2}]
    set discriminant [expr {$linear ** 2 - 4 * $step * $near_square * $step}]
    if {$discriminant < 0} {
        error "ilfd: the two beats fit no edge"
    }
    set distance [expr {(-$linear - sqrt($discriminant)) / (2 * $step)}]
    if {$distance <= 0} {
        error "ilfd: the two beats fit no edge"
    }
    return [expr {$near_fin - $sign * $distance}]
}

# edge from the runs that slipped outside it: the nearest two, else the nearest and Adler's slope
proc ilfd::place {points half} {
    if {[llength $points] == 0} {
        error "ilfd: no run outside the edge"
    }
    set points [lsort -real -index 1 [lmap point $points {list [lindex $point 0] [expr {abs([lindex $point 1])}] [lindex $point 1]}]]
    lassign [lindex $points 0] near_fin - near_beat
    if {[llength $points] > 1} {
        lassign [lindex $points 1] far_fin - far_beat
        if {![catch {ilfd::two_beats $near_fin $near_beat $far_fin $far_beat} edge]} {
            return $edge
        }
    }
    return [ilfd::beat_edge $near_fin $near_beat $half]
}

# slip period of a run the given distance outside an edge
proc ilfd::slip_period {distance half} {
    if {$distance <= 0 || $half <= 0} {
        error "ilfd: distance and half range must be positive"
    }
    return [expr {1.0 / sqrt($distance * (2 * $half + $distance))}]
}

# phase held within the drift limit over the judged edges
proc ilfd::bounded {edges period judge} {
    variable drift_limit
    if {[llength $edges] < 0.8 * $judge / $period} {
        return 0
    }
    return [expr {[measure::peak_to_peak [ilfd::phases $edges $period]] < $drift_limit}]
}

# Run outside one edge and step out while the run stays locked, by 1, 2, 3.5, 5.5 and 8
# times the first offset; returns the first slipping or undecided verdict. The sign
# turns the distance outwards.
proc ilfd::outside {code leaf edge half sign {offset {}}} {
    variable guard
    variable slip_settle
    variable slip_run
    if {$offset eq ""} {
        set offset $guard
    }
    set first $offset
    set inside 0.0
    foreach scale {1 2 3.5 5.5 8} {
        set offset [expr {$scale * $first}]
        set fin [expr {$edge * (1 + $sign * $offset)}]

        # after a locked run the edge lies beyond it, so the slips are slower
        set distance [expr {($offset - $inside) * $edge}]
        set stop [expr {$slip_settle + 2.2 * [ilfd::slip_period $distance $half]}]
        set stop [expr {min(max($stop, [lindex $slip_run 0]), [lindex $slip_run 1])}]
        set verdict [ilfd::trial $code $fin $leaf $slip_settle $stop]
        switch -- [dict get $verdict state] {
            slipping {
                if {$sign * [dict get $verdict beat] < 0} {
                    error "ilfd: code $code beats the wrong way at [format %.4f [expr {$fin / 1e9}]] GHz"
                }
                return $verdict
            }
            undecided {
                return $verdict
            }
        }
        set inside $offset
    }
    error "ilfd: code $code still locks [format %.1f [expr {100 * $offset}]] % outside its expected edge"
}

# Confirm an edge by a run one resolution inside its estimate, judged over several slip
# periods of a run one resolution outside; a run that slips places the edge again, and
# an undecided run moves the next one a resolution further in.
proc ilfd::confirm {code leaf estimate points half resolution sign} {
    variable judge_settle
    variable judge_slips
    set outside {}
    for {set try 0} {$try < 4} {incr try} {
        set fin [expr {$estimate * (1 - $sign * $resolution)}]
        set judge [expr {$judge_slips * [ilfd::slip_period [expr {$resolution * $fin}] $half]}]
        set verdict [ilfd::trial $code $fin $leaf $judge_settle [expr {$judge_settle + $judge}]]
        switch -- [dict get $verdict state] {
            locked {
                return [dict create edge $fin estimate $estimate judge $judge outside $outside]
            }
            slipping {
                if {$sign * [dict get $verdict beat] < 0} {
                    error "ilfd: code $code beats the wrong way at [format %.4f [expr {$fin / 1e9}]] GHz"
                }
                lappend points [list $fin [dict get $verdict beat]]
                set estimate [ilfd::place $points $half]
                if {$sign * ($estimate - $fin) >= 0} {
                    set estimate $fin
                }
            }
            undecided {
                set estimate $fin
            }
        }
        set outside $fin
    }
    error "ilfd: code $code found no locked run inside its [expr {$sign < 0 ? "low" : "high"}] edge"
}

# Edges at a code from their beats alone. A run outside each edge places it, the two
# beats together give the half range, and an edge placed from further out than near
# gets a second run near_guard outside it unless refine is 0; Adler's slope is low
# away from an edge, so the nearest two runs place the edge better than one.
proc ilfd::beat_window {code {leaf ilfd} {refine 1}} {
    variable near
    variable near_guard
    variable shape
    set centre [expr {4 * [ilfd::free_frequency $code $leaf]}]
    lassign [ilfd::prior $code $leaf] low high
    set expected [dict create low $low high $high]
    set half [expr {([dict get $expected high] - [dict get $expected low]) / 2}]

    set points [dict create low {} high {}]
    set nearest [dict create]
    foreach side {low high} sign {-1 1} {
        set verdict [ilfd::outside $code $leaf [dict get $expected $side] $half $sign]
        dict set nearest $side [dict get $verdict fin]
        if {[dict get $verdict state] eq "slipping"} {
            dict lappend points $side [list [dict get $verdict fin] [dict get $verdict beat]]
        }
    }
    if {[llength [dict get $points low]] && [llength [dict get $points high]]} {
        lassign [lindex [dict get $points low] 0] low_fin low_beat
        lassign [lindex [dict get $points high] 0] high_fin high_beat
        if {![catch {ilfd::adler $low_fin $low_beat $high_fin $high_beat} fitted]} {
            set half [dict get $fitted half]
        }
    }

    set estimate [dict create]
    foreach side {low high} sign {-1 1} {
        if {[llength [dict get $points $side]]} {
            set edge [ilfd::place [dict get $points $side] $half]
        } else {
            set edge [dict get $nearest $side]
        }
        if {$refine && abs([dict get $nearest $side] - $edge) > $near * $edge} {
            set verdict [ilfd::outside $code $leaf $edge $half $sign $near_guard]
            dict set nearest $side [dict get $verdict fin]
            if {[dict get $verdict state] eq "slipping"} {
                dict lappend points $side [list [dict get $verdict fin] [dict get $verdict beat]]
                set edge [ilfd::place [dict get $points $side] $half]
            } else {
                set edge [dict get $verdict fin]
            }
        }
        dict set estimate $side $edge
    }
    set low [dict get $estimate low]
    set high [dict get $estimate high]
    if {$low >= $high} {
        error "ilfd: code $code has no window between its beats"
    }
    dict set shape $leaf [list [expr {$low / $centre - 1}] [expr {$high / $centre - 1}]]
    return [dict create f_low_hz $low f_high_hz $high half_hz [expr {($high - $low) / 2}] \
            outside_low_hz [dict get $nearest low] outside_high_hz [dict get $nearest high] \
            points_low [dict get $points low] points_high [dict get $points high]]
}

# Input locking edges at a code: each edge placed from its beats, then confirmed by a
# locked run one resolution inside it. The resolution is that of a bisection of the
# given steps over the span.
proc ilfd::window {code {leaf ilfd} {steps {}}} {
    variable span
    variable near
    if {$steps eq ""} {
        set steps $ilfd::steps
    }
    set resolution [expr {$span / 2.0 ** $steps}]

    # a placement from far out errs by about a tenth of a percent, which only a fine resolution sees
    set placed [ilfd::beat_window $code $leaf [expr {$resolution < 2 * $near}]]
    set half [dict get $placed half_hz]
    set result [dict create resolution $resolution half_hz $half]
    foreach side {low high} sign {-1 1} {
        set found [ilfd::confirm $code $leaf [dict get $placed f_${side}_hz] \
                [dict get $placed points_$side] $half $resolution $sign]
        dict set result f_${side}_hz [dict get $found edge]
        dict set result estimate_${side}_hz [dict get $found estimate]
        set outside [dict get $found outside]
        if {$outside eq ""} {
            set outside [dict get $placed outside_${side}_hz]
        }
        dict set result outside_${side}_hz $outside
        dict set result judge_${side}_s [dict get $found judge]
        dict set result slip_${side}_s [ilfd::slip_period [expr {$resolution * [dict get $found edge]}] $half]
    }
    return $result
}

# Expected edges at a code: the last window of the leaf scaled to this code, else for
# the open leaf the window with C1 at this code narrowed about its centre (without C1
# the tank runs slower free but locks about the same centre, over 43 to 55 % of the
# range), else the typed prior.
proc ilfd::prior {code leaf} {
    variable shape
    variable prior
    set centre [expr {4 * [ilfd::free_frequency $code $leaf]}]
    if {[dict exists $shape $leaf]} {
        lassign [dict get $shape $leaf] low high
        return [list [expr {$centre * (1 + $low)}] [expr {$centre * (1 + $high)}]]
    }
    if {$leaf ne "ilfd" && [dict exists $shape ilfd]} {
        set closed [expr {4 * [ilfd::free_frequency $code]}]
        lassign [dict get $shape ilfd] low high
        set middle [expr {$closed * (1 + ($low + $high) / 2)}]
        set half [expr {$closed * ($high - $low) / 2 * 0.55}]
        return [list [expr {$middle - $half}] [expr {$middle + $half}]]
    }
    lassign [dict get $prior [expr {$leaf eq "ilfd" ? "ilfd" : "open"}]] low high
    return [list [expr {$centre * (1 + $low)}] [expr {$centre * (1 + $high)}]]
}

# largest of the named values over a list of windows
proc ilfd::worst {windows args} {
    if {[llength $windows] == 0 || [llength $args] == 0} {
        error "ilfd: no window or no value to take the worst of"
    }
    set values {}
    foreach window $windows {
        foreach key $args {
            if {![dict exists $window $key]} {
                error "ilfd: window has no $key"
            }
            lappend values [measure::number [dict get $window $key] $key]
        }
    }
    return [lindex [measure::worst $values max] 0]
}

# widest interval, in parts of the edge, between a confirmed edge and the nearest run that slipped beyond it
proc ilfd::bracket {windows} {
    set widest 0.0
    foreach window $windows {
        foreach side {low high} {
            set edge [measure::number [dict get $window f_${side}_hz] "$side edge"]
            set outside [measure::number [dict get $window outside_${side}_hz] "run outside the $side edge"]
            set widest [expr {max($widest, abs($outside - $edge) / $edge)}]
        }
    }
    return $widest
}

# one line a window: confirmed edges, where the beats placed them and the nearest runs outside
proc ilfd::report {label window} {
    set line "$label: [format %.4f [expr {[dict get $window f_low_hz] / 1e9}]] to\
            [format %.4f [expr {[dict get $window f_high_hz] / 1e9}]] GHz"
    if {[dict exists $window estimate_low_hz]} {
        append line ", placed at [format %.4f [expr {[dict get $window estimate_low_hz] / 1e9}]] and\
                [format %.4f [expr {[dict get $window estimate_high_hz] / 1e9}]] GHz"
    }
    append line ", nearest runs outside at [format %.4f [expr {[dict get $window outside_low_hz] / 1e9}]] and\
            [format %.4f [expr {[dict get $window outside_high_hz] / 1e9}]] GHz"
    puts $line
}

proc ilfd::range_pct {window} {
    set low [dict get $window f_low_hz]
    set high [dict get $window f_high_hz]
    return [expr {200 * ($high - $low) / ($high + $low)}]
}

# edges at the worst accepted calibration error, over the reference ends: a code
# that counts high runs that much slower once accepted at the far end of 1.2 %
proc ilfd::shifted {calibrations windows} {
    variable accept
    if {[llength $calibrations] == 0} {
        error "ilfd: no calibration to shift the edges by"
    }
    set f_low 0
    set f_high Inf
    set raw_low 0
    set raw_high Inf
    set range Inf
    foreach calibration $calibrations {
        set code [dict get $calibration code]
        if {![dict exists $windows $code]} {
            error "ilfd: no window at code $code"
        }
        set window [dict get $windows $code]
        set offset [expr {[measure::number [dict get $calibration offset_pct] "code offset"] / 100}]
        set low [measure::number [dict get $window f_low_hz] "low edge"]
        set high [measure::number [dict get $window f_high_hz] "high edge"]
        if {$low >= $high} {
            error "ilfd: window at code $code is empty ($low to $high Hz)"
        }
        set f_low [expr {max($f_low, $low * (1 + $accept) / (1 + $offset))}]
        set f_high [expr {min($f_high, $high * (1 - $accept) / (1 + $offset))}]
        set raw_low [expr {max($raw_low, $low)}]
        set raw_high [expr {min($raw_high, $high)}]
        set range [expr {min($range, [ilfd::range_pct $window])}]
    }
    return [dict create f_low_hz $f_low f_high_hz $f_high raw_low_hz $raw_low \
            raw_high_hz $raw_high range_pct $range]
}

# first nfet with its gate on g between a and tp: M3, or one of its fingers in an extraction
proc ilfd::injector_instance {leaf} {
    foreach line [split $leaf \n] {
        set words [regexp -inline -all {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x" || [lindex $words 5] ne "sky130_fd_pr__nfet_01v8"} {
            continue
        }
        lassign $words name drain gate source
        if {$gate eq "g" && [lsort [list $drain $source]] eq {a tp}} {
            return $name
        }
    }
    error "ilfd: no injection device between a and tp in the ilfd leaf"
}

proc ilfd::operating_point {code} {
    variable injector
    set device [ilfd::injector_instance [ilfd::leaf]]
    set body "[ilfd::chain $code ilfd]
[{*}$injector hold]
.control
op
print @m.xilfd.$device.msky130_fd_pr__nfet_01v8\[vth\]
let vgs3 = v(xilfd.g) - v(tp)
print vgs3
rusage
.endc
"
    set log [ilfd::run op_$code $body]
    if {![regexp {\[vth\]\s*=\s*([-+0-9.eE]+)} $log -> vth]} {
        error "ilfd: no threshold of M3 in the operating point"
    }
    return [dict create vth $vth vgs [bench::meas $log vgs3]]
}

# bank nodes whose switches are off at a code
proc ilfd::off_bits {code} {
    set nodes {}
    foreach bit {0 1 2} {
        if {!(($code >> $bit) & 1)} {
            lappend nodes x$bit y$bit
        }
    }
    return $nodes
}

# Peak and trough of the bank nodes whose switches are off, from the first locked run
# at the code; code 7 has none off, so code 0 is run locked at four times its frequency.
proc ilfd::off_nodes {code} {
    variable probes
    variable lock_step
    variable injector
    if {[dict exists $probes $code]} {
        return [dict get $probes $code]
    }
    set nodes [ilfd::off_bits $code]
    if {$nodes ne ""} {
        error "ilfd: no locked run at code $code to read its off nodes from"
    }
    set code 0
    set nodes [ilfd::off_bits 0]
    set fin [expr {4 * [ilfd::free_frequency $code]}]
    set measures {}
    foreach node $nodes {
        append measures "meas tran peak_$node max v(xilfd.$node) from=20n to=30n\n"
        append measures "meas tran trough_$node min v(xilfd.$node) from=20n to=30n\n"
    }
    set body "[ilfd::chain $code ilfd]
[{*}$injector inject $fin]
.option method=trap
.tran $lock_step 30n 0 $lock_step
.control
run
$measures
rusage
.endc
"
    set log [ilfd::run off_$code $body]
    set peak -Inf
    set trough Inf
    foreach node $nodes {
        set peak [expr {max($peak, [bench::meas $log peak_$node])}]
        set trough [expr {min($trough, [bench::meas $log trough_$node])}]
    }
    return [dict create peak $peak trough $trough code $code]
}
