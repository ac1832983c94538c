package provide shelq::pump 1.0
package require shelq::bench
package require shelq::measure

namespace eval pump {
    variable fref 150e6
    variable edge 40e-12
    # reference edge in each cycle, so that a leading feedback edge stays inside its cycle
    variable lead 1e-9
    variable warmup 1
    # detector inputs: both from sources through 50 Ohm, or as on the chip (chip)
    variable inputs source
    variable wire 10e-15
    # the first div4 pulse of the chip's inputs comes a quarter period ahead of its fb edge
    variable chip_lead 6e-9
    # Edge times are written in full, because seven digits stopped the run. A 4 ps ceiling
    # gives the charge slope of 2 ps within 1.5 %, and the offset alone holds within 0.1 ps
    # up to 8 ps, where the slope scatters by a few percent.
    variable step 4e-12
    variable locate_step 8e-12
    variable sweep {0 -4e-12 4e-12}
    variable near 5e-12
    variable wide 50e-12
}

# measurement

# charge of a current record in each window of half a period either side of a reference edge
proc pump::cycle_charges {times current edges period} {
    set times [measure::numbers $times times]
    set current [measure::numbers $current current]
    set edges [measure::numbers $edges "reference edges"]
    set period [measure::number $period period]
    if {![llength $edges] || [lsort -real -unique $edges] ne $edges} {
        error "pump: reference edges must be one or more increasing times"
    }
    if {[llength $times] != [llength $current]} {
        error "pump: [llength $times] times against [llength $current] current values"
    }
    if {$period <= 0} {
        error "pump: period must be positive, not $period"
    }
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach edge $edges {
        set start [expr {$edge - $period / 2}]
        set stop [expr {$edge + $period / 2}]
        if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
            error "pump: the window about the edge at $edge is not inside the record"
        }
        while {$index < $last && [lindex $times $index+1] <= $start} {
            incr index
        }
        set charge 0.0
        set k $index
        while {$k < $last && [lindex $times $k] < $stop} {
            set t0 [lindex $times $k]
            set t1 [lindex $times $k+1]
            if {$t1 < $t0} {
                error "pump: times go backwards at $t1"
            }
            set a [expr {max($t0, $start)}]
            set b [expr {min($t1, $stop)}]
            if {$b > $a && $t1 > $t0} {
                set i0 [lindex $current $k]
                set slope [expr {([lindex $current $k+1] - $i0) / ($t1 - $t0)}]
                set ia [expr {$i0 + $slope * ($a - $t0)}]
                set ib [expr {$i0 + $slope * ($b - $t0)}]
                set charge [expr {$charge + 0.5 * ($ia + $ib) * ($b - $a)}]
            }
            incr k
        }
        lappend result $charge
    }
    return $result
}

# feedback lag behind each reference edge, paired within half a period
proc pump::offsets {ref fb period} {
    set ref [measure::increasing $ref "reference edges"]
    set fb [measure::increasing $fb "feedback edges"]
    set period [measure::number $period period]
    set result {}
    foreach edge $ref {
        set best {}
        foreach candidate $fb {
            set lag [expr {$candidate - $edge}]
            if {abs($lag) < $period / 2 && ($best eq "" || abs($lag) < abs($best))} {
                set best $lag
            }
        }
        if {$best eq ""} {
            error "pump: no feedback edge within half a period of the reference edge at $edge"
        }
        lappend result $best
    }
    return $result
}

# least-squares line through the points whose offset lies within half of center
proc pump::line {offsets charges {center 0.0} {half Inf}} {
    set offsets [measure::numbers $offsets offsets]
    set charges [measure::numbers $charges charges]
    if {[llength $offsets] != [llength $charges]} {
        error "pump: [llength $offsets] offsets against [llength $charges] charges"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set below 0
    set above 0
    foreach x $offsets y $charges {
        if {abs($x - $center) > $half} {
            continue
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        if {$x < $center} {
            incr below
        } elseif {$x > $center} {
            incr above
        }
    }
    if {$n < 3 || !$below || !$above} {
        error "pump: a line needs three points with offsets on both sides of [format %.4g $center] s, $n found"
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# offset where the charge crosses zero, between the two neighbouring points that change sign
proc pump::zero_offset {offsets charges} {
    set offsets [measure::numbers $offsets offsets]
    set charges [measure::numbers $charges charges]
    if {[llength $offsets] != [llength $charges] || [llength $offsets] < 2} {
        error "pump: at least two offsets with a charge each are needed"
    }
    set points [lsort -real -index 0 [lmap x $offsets y $charges {list $x $y}]]
    set crossings {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x0 y0
        lassign $b x1 y1
        if {$x1 == $x0} {
            error "pump: offset $x0 appears twice"
        }
        if {$y0 < 0 && $y1 >= 0} {
            lappend crossings [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        } elseif {$y0 >= 0 && $y1 < 0} {
            error "pump: charge falls from [format %.3g $y0] C to [format %.3g $y1] C as the feedback lags more, wrong sign or swapped inputs"
        }
    }
    if {[llength $crossings] != 1} {
        error "pump: charge crosses zero [llength $crossings] times over the offsets"
    }
    return [lindex $crossings 0]
}

# charge slope from the points near a center, and the offset where that line crosses zero
proc pump::gain {offsets charges center} {
    variable near
    lassign [pump::line $offsets $charges $center $near] slope intercept
    if {$slope <= 0} {
        error "pump: charge slope near the static offset is not positive ([format %.3g $slope] A)"
    }
    return [dict create icp_eff_a $slope offset_s [expr {-$intercept / $slope}]]
}

# a record less its least-squares line
proc pump::detrend {times values} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "pump: detrend needs two or more times with a value each"
    }
    set origin [lindex $times 0]
    set shifted [lmap time $times {expr {$time - $origin}}]
    set n [llength $times]
    set sx [tcl::mathop::+ {*}$shifted]
    set sy [tcl::mathop::+ {*}$values]
    set sxx 0.0
    set sxy 0.0
    foreach x $shifted y $values {
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "pump: detrend needs more than one distinct time"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [lmap x $shifted y $values {expr {$y - $intercept - $slope * $x}}]
}

# first time after which a record stays within a fraction of its last value
proc pump::settle_time {times values fraction} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set fraction [measure::number $fraction fraction]
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "pump: settle_time needs two or more times with a value each"
    }
    set final [lindex $values end]
    if {$final == 0 || $fraction <= 0} {
        error "pump: settle_time needs a final value and a fraction that are not zero"
    }
    set settled [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $fraction * abs($final)} {
            set settled $time
        }
    }
    if {$settled >= [lindex $times end]} {
        error "pump: the record never settles"
    }
    return $settled
}

# reset overlap and delay of the detector from edge lists, each pulse paired with its input edge
proc pump::pulse_timing {ref fb up_rise up_fall dn_rise dn_fall period} {
    set period [measure::number $period period]
    set names {ref fb up_rise up_fall dn_rise dn_fall}
    foreach name $names {
        set $name [measure::increasing [set $name] [string map {_ " "} $name]]
    }
    set overlaps {}
    set up_delays {}
    set dn_delays {}
    foreach edge $ref lag [pump::offsets $ref $fb $period] {
        set start [expr {min($edge, $edge + $lag)}]
        foreach name {up_rise up_fall dn_rise dn_fall} {
            set found {}
            foreach time [set $name] {
                if {$time > $start - $period / 4 && $time < $start + $period / 2} {
                    lappend found $time
                }
            }
            if {[llength $found] != 1} {
                error "pump: [llength $found] [string map {_ " "} $name] edges in the cycle of the reference edge at $edge"
            }
            set t($name) [lindex $found 0]
        }
        set up_delay [expr {$t(up_rise) - $edge}]
        set dn_delay [expr {$t(dn_rise) - ($edge + $lag)}]
        if {$up_delay <= 0 || $dn_delay <= 0} {
            error "pump: an output rises before its input edge at $edge"
        }
        if {$t(up_fall) <= $t(up_rise) || $t(dn_fall) <= $t(dn_rise)} {
            error "pump: an output falls before it rises at $edge"
        }
        lappend up_delays $up_delay
        lappend dn_delays $dn_delay
        lappend overlaps [expr {min($t(up_fall), $t(dn_fall)) - max($t(up_rise), $t(dn_rise))}]
    }
    set mean {{values} {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}}
    set up [apply $mean $up_delays]
    set dn [apply $mean $dn_delays]
    return [dict create reset_overlap_s [apply $mean $overlaps] delay_s [expr {($up + $dn) / 2}] \
        up_delay_s $up dn_delay_s $dn]
}

# decks

proc pump::period {} {
    variable fref
    return [expr {1.0 / $fref}]
}

# piecewise-linear clock with one rising edge at each of the given times
proc pump::clock {name node times} {
    variable edge
    set period [pump::period]
    set vdd [bench::env vdd]
    set points "0 0"
    foreach time $times {
        set fall [expr {$time + $period / 2}]
        append points " [format %.12e $time] 0 [format %.12e [expr {$time + $edge}]] $vdd"
        append points " [format %.12e $fall] $vdd [format %.12e [expr {$fall + $edge}]] 0"
    }
    return "v$name ${name}_src 0 pwl($points)\nr$name ${name}_src $node 50\n"
}

# div4 clocking the last /2, which rises a delay after each fall in falls. After its reset the
# /2 rises on the fall of the first div4 pulse, so that pulse of the first cycle is the later one.
proc pump::divider_lines {falls} {
    set period [pump::period]
    set quarter [expr {$period / 4}]
    set vdd [bench::env vdd]
    set edge 50e-12
    set points "0 0"
    set k 0
    foreach fall $falls {
        set rises [list [expr {$fall - $period / 2 - $quarter}] [expr {$fall - $quarter}]]
        foreach rise [lrange $rises [expr {$k == 0}] end] {
            set drop [expr {$rise + $quarter}]
            append points [format " %.12e 0 %.12e %s %.12e %s %.12e 0" $rise [expr {$rise + $edge}] $vdd \
                $drop $vdd [expr {$drop + $edge}]]
        }
        incr k
    }
    set body "vdiv4 div4 0 pwl($points)\n"
    append body "vrst div_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)\n"
    append body "xdiv3 vdd 0 div_rst div4 fb tspc_div2\n"
    return $body
}

# next stages of both detector inputs, the reference /2 and the count /2 behind their buffers
proc pump::input_loads {} {
    return "xbref vdd 0 ref ref_buf clk_buf\nxdivr vdd 0 off ref_buf clk tspc_div2\nxbfb vdd 0 fb fb_buf clk_buf\nxdivc vdd 0 div_rst fb_buf cnt_clk tspc_div2\n"
}

# On the chip ref_clk comes from sky130_fd_sc_hd__buf_4 beside the IP, fed here by the source,
# over an estimated wire, and fb_clk from the last /2. Both inputs carry their buffered /2
# stages. The times are those of the reference source's edges and of the div4 falls.
proc pump::input_lines {ref fb} {
    variable inputs
    variable wire
    switch -- $inputs {
        source {
            return [pump::clock ref ref $ref][pump::clock fb fb $fb]
        }
        chip {
            # One run at ss_passive_low stopped with a time step too small at a div4 corner
            # written to 1e-24 s, and ran with its corners at whole femtoseconds.
            set ref [lmap time $ref {expr {round($time * 1e15) * 1e-15}}]
            set fb [lmap time $fb {expr {round($time * 1e15) * 1e-15}}]
            set body ".include [bench::cell_library]\n"
            append body [pump::clock ref ref_in $ref]
            append body "xdrive ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4\ncwire ref 0 $wire\n"
            append body [pump::divider_lines $fb]
            append body [pump::input_loads]
            return $body
        }
        default {
            error "pump: detector inputs must be source or chip, not \"$inputs\""
        }
    }
}

# The detector may settle with UP latched at the operating point, which the chip never sees
# because it releases the detector with the dividers. With the chip's inputs it is enabled 1 ns
# ahead of the first reference edge.
proc pump::detector_line {lead} {
    variable inputs
    if {$inputs ne "chip"} {
        return "xpfd vdd 0 on ref fb up upb dn dnb phase_ok pfd\n"
    }
    set body [format "vdet det 0 pwl(0 0 %.12e 0 %.12e {vdd})\n" [expr {$lead - 1e-9}] [expr {$lead - 0.95e-9}]]
    append body "xpfd vdd 0 det ref fb up upb dn dnb phase_ok pfd\n"
    return $body
}

# Delays at mid-supply from the source edge to ref and from the div4 fall to fb, and the 10 to
# 90 % rise of ref, from the last of two driven cycles
proc pump::input_timing {data vdd} {
    set vdd [measure::number $vdd vdd]
    set times [dict get $data time]
    foreach {name node level direction} {in ref_in 0.5 rise ref ref 0.5 rise low ref 0.1 rise
            high ref 0.9 rise div4 div4 0.5 fall fb fb 0.5 rise} {
        if {![dict exists $data v($node)]} {
            error "pump: no v($node) in the record of the inputs"
        }
        set edges($name) [measure::crossings $times [dict get $data v($node)] [expr {$level * $vdd}] $direction]
    }
    foreach name {in ref low high fb} {
        if {[llength $edges($name)] != 2} {
            error "pump: the inputs gave [llength $edges($name)] edges on $name, 2 were driven"
        }
    }
    set rise [lindex $edges(fb) end]
    set fall [lindex [lmap t $edges(div4) {if {$t > $rise} continue; set t}] end]
    if {$fall eq "" || $rise - $fall > 0.5e-9} {
        error "pump: fb does not rise within 0.5 ns of a div4 fall"
    }
    return [dict create \
        ref_delay_s [expr {[lindex $edges(ref) end] - [lindex $edges(in) end]}] \
        fb_delay_s [expr {$rise - $fall}] \
        ref_edge_s [expr {[lindex $edges(high) end] - [lindex $edges(low) end]}]]
}

# The chip's inputs are timed once a corner from two cycles at zero lag, so that the feedback is
# placed by its lag behind the detector's own reference input.
proc pump::drive {} {
    variable inputs
    variable drive
    variable chip_lead
    if {$inputs eq "source"} {
        return [dict create ref_delay_s 0.0 fb_delay_s 0.0 ref_edge_s {} cpu_s 0.0]
    }
    if {[info exists drive]} {
        return $drive
    }
    set period [pump::period]
    set times [list $chip_lead [expr {$chip_lead + $period}]]
    set body "vsup vdd 0 {vdd}\nvon on 0 {vdd}\nvoff off 0 0\n"
    append body [pump::input_lines $times $times]
    append body [pump::detector_line $chip_lead]
    append body "cok phase_ok 0 5f\n"
    append body ".options method=trap\n.control\nset wr_vecnames\nset wr_singlescale\n"
    append body "tran 1p [format %.12e [expr {$chip_lead + 1.5 * $period}]] 0 1p\nrusage time\n"
    append body "wrdata [file join [bench::dir] pump_drive.dat] v(ref_in) v(ref) v(div4) v(fb)\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck pump_drive $body {}]]
    set data [measure::read_wrdata [file join [bench::dir] pump_drive.dat]]
    set drive [pump::input_timing $data [bench::env vdd]]
    dict set drive cpu_s [bench::cpu $log]
    return $drive
}

proc pump::code_lines {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 3} {
        error "pump: pump code must be 0 to 3, not \"$code\""
    }
    set vdd [bench::env vdd]
    return "vicp0 icp0 0 [expr {($code & 1) * $vdd}]\nvicp1 icp1 0 [expr {(($code >> 1) & 1) * $vdd}]\n"
}

# Detector, pump, filter and bias with vctrl held, one cycle for each feedback lag after a
# warm-up at the first lag. A warm-up at another lag left about 0.2 fC in the first measured
# cycle, as much as a picosecond of lag.
proc pump::run {tag vctrl code lags {step {}}} {
    variable warmup
    variable inputs
    if {$step eq ""} {
        set step $pump::step
    }
    set lead [expr {$inputs eq "chip" ? $pump::chip_lead : $pump::lead}]
    set period [pump::period]
    set dir [bench::dir]
    set lags [concat [lrepeat $warmup [lindex $lags 0]] $lags]
    set drive [pump::drive]
    set delay [dict get $drive ref_delay_s]
    set ref {}
    set fb {}
    set k 0
    foreach lag $lags {
        lappend ref [expr {$lead + $k * $period}]
        lappend fb [expr {$lead + $k * $period + $delay + $lag - [dict get $drive fb_delay_s]}]
        incr k
    }
    set stop [expr {$lead + $delay + ($k - 0.5) * $period + 0.1e-9}]
    set body "vsup vdd 0 {vdd}\nvstb standby 0 0\nvon on 0 {vdd}\nvoff off 0 0\n"
    append body [pump::code_lines $code]
    append body [pump::input_lines $ref $fb]
    append body "vhold vctrl 0 $vctrl\n"
    append body "xbias vdd 0 standby off off on ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
    append body [pump::detector_line $lead]
    append body "xcp vdd 0 on icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
    append body "xlpf vdd 0 on off vpreset vctrl lpf\n"
    append body "cok phase_ok 0 5f\n"
    append body ".options method=trap\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\n"
    append body "tran $step [format %.12e $stop] 0 $step\nrusage time\n"
    append body "wrdata [file join $dir $tag.dat] i(vhold) v(ref) v(fb) v(up) v(dn)\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck $tag $body {}]]
    set data [measure::read_wrdata [file join $dir $tag.dat]]
    set half [expr {[bench::env vdd] / 2}]
    set times [dict get $data time]
    set result [dict create cpu_s [bench::cpu $log] period $period]
    foreach node {ref fb up dn} {
        dict set result ${node}_rise [measure::crossings $times [dict get $data v($node)] $half rise]
        dict set result ${node}_fall [measure::crossings $times [dict get $data v($node)] $half fall]
    }
    set measured [lrange [dict get $result ref_rise] $warmup end]
    if {[llength $measured] != [llength $lags] - $warmup} {
        error "pump: $tag has [llength [dict get $result ref_rise]] reference edges, [llength $lags] were driven"
    }
    # current into the held vctrl is pump charge, so a lagging feedback gives a positive charge
    dict set result charges [pump::cycle_charges $times [dict get $data i(vhold)] $measured $period]
    dict set result offsets [pump::offsets $measured [dict get $result fb_rise] $period]
    return $result
}

# dc pump currents with static steering
proc pump::dc {vctrl code} {
    set vdd [bench::env vdd]
    set body "vsup vdd 0 {vdd}\nvstb standby 0 0\nvon on 0 {vdd}\nvoff off 0 0\n"
    append body [pump::code_lines $code]
    append body "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\nvset vctrl 0 $vctrl\n"
    append body "xbias vdd 0 standby off off on ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
    append body "xcp vdd 0 on icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
    append body ".control\n"
    foreach {state up dn} {up 1 0 dn 0 1} {
        append body "alter vup dc = [expr {$up * $vdd}]\nalter vupb dc = [expr {(1 - $up) * $vdd}]\n"
        append body "alter vdn dc = [expr {$dn * $vdd}]\nalter vdnb dc = [expr {(1 - $dn) * $vdd}]\n"
        append body "op\nlet i_$state = i(vset)\nprint i_$state\n"
    }
    append body "quit\n.endc\n"
    set log [bench::ngspice [bench::deck pump_dc_[string map {. _ - m} [format %.3f $vctrl]_$code] $body {}]]
    set up [bench::meas $log i_up]
    set dn [expr {-[bench::meas $log i_dn]}]
    if {$up <= 0 || $dn <= 0} {
        error "pump: dc currents of the wrong sign at $vctrl V, code $code (up $up A, down $dn A)"
    }
    return [list $up $dn]
}

# api

# Zero of the chord over a located run's cycles at the lower lag and twice at the upper lag.
# A cycle keeps about 3 % of the lag step from the cycle before, so the upper end is read from
# the second cycle there. Charge of one sign gives the side to move to (below or above).
proc pump::chord {offsets charges} {
    set offsets [measure::numbers $offsets offsets]
    set charges [measure::numbers $charges charges]
    if {[llength $offsets] != 3 || [llength $charges] != 3} {
        error "pump: a chord needs three cycles, the lower lag and the upper lag twice"
    }
    lassign $offsets low upper again
    if {abs($upper - $again) > 1e-12 || $upper <= $low} {
        error "pump: chord cycles at [format %.4g $low], [format %.4g $upper] and [format %.4g $again] s are not a lower lag and an upper lag twice"
    }
    set ends [list $low $again]
    set values [list [lindex $charges 0] [lindex $charges 2]]
    if {[lindex $values 0] < 0 && [lindex $values 1] < 0} {
        return {above {}}
    }
    if {[lindex $values 0] >= 0 && [lindex $values 1] >= 0} {
        return {below {}}
    }
    return [list zero [pump::zero_offset $ends $values]]
}

# The chip's inputs arrive a few ps off their placed lags, because the detector's input load
# depends on which edge came first. A sweep is judged where it landed.
proc pump::shift {offsets lags} {
    set offsets [measure::numbers $offsets offsets]
    set lags [measure::numbers $lags lags]
    if {![llength $lags] || [llength $offsets] != [llength $lags]} {
        error "pump: [llength $offsets] measured offsets against [llength $lags] placed lags"
    }
    return [expr {([tcl::mathop::+ {*}$offsets] - [tcl::mathop::+ {*}$lags]) / [llength $lags]}]
}

# chord about a center, moved by more than the wide lags while the charge keeps one sign
proc pump::locate {tag vctrl code center} {
    variable wide
    variable locate_step
    set cpu 0.0
    for {set pass 1} {$pass <= 4} {incr pass} {
        set lags [lmap lag [list [expr {-$wide}] $wide $wide] {expr {$center + $lag}}]
        set run [pump::run ${tag}_locate$pass $vctrl $code $lags $locate_step]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        lassign [pump::chord [dict get $run offsets] [dict get $run charges]] side zero
        switch $side {
            above {set center [expr {$center + 1.5 * $wide}]}
            below {set center [expr {$center - 1.5 * $wide}]}
            default {
                return [dict create offset_s $zero cpu_s $cpu shift_s [pump::shift [dict get $run offsets] $lags] \
                    offsets [dict get $run offsets] charges [dict get $run charges]]
            }
        }
    }
    error "pump: no charge of both signs at $vctrl V, code $code within 4 runs, last about [format %.3g $center] s"
}

# static offset alone, from the chord
proc pump::offset {vctrl code {guess 0.0}} {
    measure::number $vctrl vctrl
    set tag [string map {. _ - m} pump_[format %.3f $vctrl]_$code]
    return [pump::locate $tag $vctrl $code [measure::number $guess guess]]
}

# The sweep is placed about the located offset, or about a guess, and placed again when the
# offset lands more than 3 ps from its center.
proc pump::slope {vctrl code {guess {}}} {
    variable sweep
    variable wide
    measure::number $vctrl vctrl
    set tag [string map {. _ - m} pump_[format %.3f $vctrl]_$code]
    set cpu 0.0
    if {$guess eq ""} {
        set located [pump::locate $tag $vctrl $code 0.0]
        set center [expr {[dict get $located offset_s] - [dict get $located shift_s]}]
        set cpu [dict get $located cpu_s]
    } else {
        set center [measure::number $guess guess]
    }
    for {set pass 1} {1} {incr pass} {
        set lags [lmap lag [concat $sweep [list [expr {-$wide}] $wide]] {expr {$center + $lag}}]
        set run [pump::run ${tag}_$pass $vctrl $code $lags]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        set offsets [dict get $run offsets]
        set charges [dict get $run charges]
        set shift [pump::shift $offsets $lags]

        # charge of one sign throughout moves the sweep by more than its wide lags
        if {[tcl::mathop::* {*}[lmap q $charges {expr {$q < 0 ? 1 : 0}}]]} {
            set next [expr {$center + 1.5 * $wide}]
        } elseif {[tcl::mathop::* {*}[lmap q $charges {expr {$q >= 0 ? 1 : 0}}]]} {
            set next [expr {$center - 1.5 * $wide}]
        } else {
            set next [expr {[pump::zero_offset $offsets $charges] - $shift}]
            if {abs($next - $center) <= 3e-12} {
                break
            }
        }
        if {$pass == 5} {
            error "pump: static offset at $vctrl V, code $code not found within $pass sweeps, last about [format %.3g $next] s"
        }
        set center $next
    }

    # slope near the static offset, and the chord across the wide lags either side of it
    set result [pump::gain [lrange $offsets 0 end-2] [lrange $charges 0 end-2] [expr {$center + $shift}]]
    lassign [lrange $offsets end-1 end] left right
    lassign [lrange $charges end-1 end] low high
    dict set result wide_a [expr {($high - $low) / ($right - $left)}]
    lassign [pump::dc $vctrl $code] up dn
    dict set result up_a $up
    dict set result dn_a $dn
    dict set result cpu_s $cpu
    dict set result offsets $offsets
    dict set result charges $charges
    return $result
}

proc pump::detector {} {
    set run [pump::run pump_detector 0.85 1 {0 0}]
    set timing [pump::pulse_timing {*}[lmap name {ref_rise fb_rise up_rise up_fall dn_rise dn_fall} {
        lrange [dict get $run $name] end-1 end
    }] [dict get $run period]]
    dict set timing cpu_s [dict get $run cpu_s]
    return $timing
}

# pump wake after cp_en

# Bias and pump woken by cp_en at 5 ns through 1 kOhm, one pump steered up and one down into
# vctrl held at a level, each with its own bias leaf. Returns the record of both currents.
proc pump::wake_run {tag vctrl code stop {step 1e-9}} {
    set dir [bench::dir]
    set enable 5e-9
    set vdd [bench::env vdd]
    set body "vsup vdd 0 {vdd}\nvstb standby 0 0\nvon on 0 {vdd}\nvoff off 0 0\n"
    append body [pump::code_lines $code]
    append body "ven en_src 0 pwl(0 0 $enable 0 [expr {$enable + 50e-12}] {vdd})\nren en_src cp_en 1k\n"
    foreach side {up dn} up [list $vdd 0] dn [list 0 $vdd] {
        append body "vup_$side up_$side 0 $up\nvupb_$side upb_$side 0 [expr {$vdd - $up}]\n"
        append body "vdn_$side dn_$side 0 $dn\nvdnb_$side dnb_$side 0 [expr {$vdd - $dn}]\n"
        append body "vhold_$side vctrl_$side 0 $vctrl\n"
        append body "xbias_$side vdd 0 standby on on cp_en ibp_vco_$side ibp_ilfd_$side ibn_bufd_$side ibn_bufi_$side"
        append body " ibn_cml_$side ibn_cp_$side vpreset_$side vinj_$side bias\n"
        append body "xcp_$side vdd 0 cp_en icp0 icp1 ibn_cp_$side up_$side upb_$side dn_$side dnb_$side vctrl_$side cp\n"
    }
    append body ".options method=gear\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\n"
    append body "tran $step [format %.12e [expr {$enable + $stop}]] 0 $step\nrusage time\n"
    append body "wrdata [file join $dir $tag.dat] i(vhold_up) i(vhold_dn)\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck $tag $body {}]]
    set data [measure::read_wrdata [file join $dir $tag.dat]]
    # current into the held vctrl charges it, so up is positive and down negative
    return [dict create cpu_s [bench::cpu $log] times [lmap time [dict get $data time] {expr {$time - $enable}}] \
        up [dict get $data i(vhold_up)] dn [lmap current [dict get $data i(vhold_dn)] {expr {-$current}}]]
}

# Mean of a current record over each bin of a width from zero, placed at the bin's centre and
# divided by the mean of the last ten bins, which must agree within a percent. Means keep the
# charge of a glitch that a point sample would miss or inflate.
proc pump::wake_gains {times values width} {
    set times [measure::increasing $times times]
    set values [measure::numbers $values values]
    set width [measure::number $width width]
    if {[llength $times] != [llength $values]} {
        error "pump: [llength $times] times against [llength $values] values"
    }
    if {$width <= 0} {
        error "pump: bin width must be positive, not $width"
    }
    if {[lindex $times 0] > 0} {
        error "pump: the record starts after the enable"
    }
    set bins [expr {int(([lindex $times end] - 1e-6 * $width) / $width)}]
    if {$bins < 20} {
        error "pump: $bins bins of the wake, at least 20 are needed"
    }
    set means {}
    for {set k 0} {$k < $bins} {incr k} {
        lappend means [expr {[pump::cycle_charges $times $values [expr {($k + 0.5) * $width}] $width] / $width}]
    }
    set tail [lrange $means end-9 end]
    set final [expr {[tcl::mathop::+ {*}$tail] / 10.0}]
    if {$final == 0} {
        error "pump: no current at the end of the wake"
    }
    if {[measure::peak_to_peak $tail] > 0.01 * abs($final)} {
        error "pump: the last ten bins spread over more than 1 % of their mean, so the pump has not woken"
    }
    set gains {}
    set k 0
    foreach mean $means {
        lappend gains [expr {($k + 0.5) * $width}] [expr {$mean / $final}]
        incr k
    }
    return $gains
}

# Fewest points, first and last among them, whose straight lines stay within a tolerance of
# every gain, taken greedily from the start. Past the last point the gain is held.
proc pump::wake_points {samples tolerance} {
    set samples [measure::numbers $samples samples]
    set times [measure::increasing [lmap {time gain} $samples {set time}] times]
    set gains [lmap {time gain} $samples {set gain}]
    set tolerance [measure::number $tolerance tolerance]
    if {[llength $times] != [llength $gains] || [llength $times] < 2} {
        error "pump: [llength $times] times against [llength $gains] gains"
    }
    if {$tolerance <= 0} {
        error "pump: tolerance must be positive, not $tolerance"
    }
    set last [expr {[llength $times] - 1}]
    set kept [list 0]
    set start 0
    while {$start < $last} {
        set reach [expr {$start + 1}]
        for {set end [expr {$start + 2}]} {$end <= $last} {incr end} {
            set t0 [lindex $times $start]
            set g0 [lindex $gains $start]
            set slope [expr {([lindex $gains $end] - $g0) / ([lindex $times $end] - $t0)}]
            set fits 1
            for {set k [expr {$start + 1}]} {$k < $end} {incr k} {
                if {abs($g0 + $slope * ([lindex $times $k] - $t0) - [lindex $gains $k]) > $tolerance} {
                    set fits 0
                    break
                }
            }
            if {!$fits} break
            set reach $end
        }
        lappend kept $reach
        set start $reach
    }
    set points {}
    foreach k $kept {
        lappend points [lindex $times $k] [lindex $gains $k]
    }
    return $points
}

# Deck lines that give the pump's gains (nodes up_gain and dn_gain) on the time since the enable
# node crossed its threshold, from wake points of fit::pump_wake. The age node rises 1 V a
# microsecond, and a low enable clears it within a nanosecond. The end points are repeated at 0
# and 1000 us because pwl() extrapolates its outer lines.
proc pump::wake_lines {enable threshold up dn} {
    measure::number $threshold threshold
    set text "* pump wake\n"
    append text "bage 0 age i=v($enable)>$threshold ? (v(age)<100 ? 1e-6 : 0) : -1e-3*v(age)\n"
    append text "cage age 0 1e-12\n"
    foreach side {up dn} wake [list $up $dn] {
        if {[llength $wake] < 4 || [llength $wake] % 2} {
            error "pump: the $side wake is not two or more time and gain pairs"
        }
        set previous -Inf
        foreach {time gain} $wake {
            measure::number $time "$side wake time"
            measure::number $gain "$side wake gain"
            if {$time <= $previous} {
                error "pump: the $side wake has times that do not increase"
            }
            set previous $time
        }
        set points [expr {[lindex $wake 0] > 0 ? [list 0 [lindex $wake 1]] : {}}]
        foreach {time gain} $wake {
            lappend points [expr {$time * 1e6}] $gain
        }
        if {[lindex $points end-1] < 1000} {
            lappend points 1000 [lindex $wake end]
        }
        append text "b${side}_gain ${side}_gain 0 v=pwl(v(age), [join $points ", "])\n"
    }
    append text "\n"
    return $text
}
