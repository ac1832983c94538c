package provide shelq::fit 1.0
package require shelq::bench
package require shelq::measure
package require shelq::model
package require shelq::top

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pi [expr {acos(-1.0)}]
    variable bands 16
    variable codes 8
    variable n 32
    variable v0 0.85
    variable window {0.45 1.25}
    # three points a band for its gain at 0.85 V, five over the window for the chosen band
    variable band_points {0.65 0.85 1.05}
    variable curve_points {0.45 0.65 0.85 1.05 1.25}
    # Start-up, settling after a vctrl step, and timed span of the band sweep. After 2.5 ns of
    # start-up or 0.5 ns after a step, a 1 ns span lies within 0.002 % of the settled frequency.
    variable sweep {2.5e-9 0.5e-9 1e-9}
    # The divider deck's first reference falling edge comes at 14.3 ns, so the ILFD has run
    # freely for about 15 ns when the logic's flop releases div_rst on the clk edge that follows.
    variable refdelay 11e-9
    # loaded pump run: half the lag between its two blocks, cycles a block and time step
    variable loaded {10e-12 12 10e-12}
    # guess of the delay from a div4 falling edge to fb_clk rising, which moves only the lags
    variable tspc_delay 50e-12
    variable keys {corner vdd vco_band_hz kvco_hz_v kvco2_hz_v2 ilfd_code_hz ilfd_target_hz
        ilfd_lock_hz icp_code_a r_ohm c1_f c2_f vpreset_v pfd_reset_s pfd_delay_s div_delay_s
        wake_s droop_v}
    variable list_lengths {vco_band_hz 16 kvco_hz_v 16 kvco2_hz_v2 16 ilfd_code_hz 8 icp_code_a 4}
}

# tuning curve

# least-squares f = c0 + c1 dv + c2 dv^2 with dv = v - v0, from pairs {v f ...}
proc fit::quadratic {points v0} {
    set points [measure::numbers $points "curve points"]
    if {[llength $points] % 2 || [llength $points] < 6} {
        error "fit: a quadratic needs at least three {v f} pairs, got \"$points\""
    }
    set v0 [measure::number $v0 v0]
    for {set i 0} {$i < 5} {incr i} {
        set s($i) 0.0
    }
    for {set i 0} {$i < 3} {incr i} {
        set t($i) 0.0
    }
    foreach {v f} $points {
        set dv [expr {$v - $v0}]
        for {set i 0} {$i < 5} {incr i} {
            set s($i) [expr {$s($i) + pow($dv, $i)}]
        }
        for {set i 0} {$i < 3} {incr i} {
            set t($i) [expr {$t($i) + $f * pow($dv, $i)}]
        }
    }
    set matrix [list \
        [list $s(0) $s(1) $s(2) $t(0)] \
        [list $s(1) $s(2) $s(3) $t(1)] \
        [list $s(2) $s(3) $s(4) $t(2)]]
    return [fit::solve3 $matrix]
}

# Gauss elimination with partial pivoting on a 3 x 4 augmented matrix
proc fit::solve3 {matrix} {
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        set scale [expr {abs([lindex $matrix $pivot 3]) + 1.0}]
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "fit: the curve points are degenerate"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < 4} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < 3} {incr row} {
        set value [expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}]
        if {$value != $value || abs($value) == Inf} {
            error "fit: the curve points are degenerate"
        }
        lappend result $value
    }
    return $result
}

proc fit::curve_frequency {curve v} {
    dict with curve {}
    set dv [expr {$v - $v0}]
    return [expr {$f0 + $kvco * $dv + $kvco2 * $dv * $dv}]
}

proc fit::curve_gain {curve v} {
    dict with curve {}
    return [expr {$kvco + 2 * $kvco2 * ($v - $v0)}]
}

# vctrl in the window that puts the curve on the target, by bisection
proc fit::solve_curve {curve target {window {}}} {
    if {$window eq ""} {
        set window $::fit::window
    }
    lassign $window low high
    set f_low [expr {[fit::curve_frequency $curve $low] - $target}]
    set f_high [expr {[fit::curve_frequency $curve $high] - $target}]
    if {$f_low * $f_high > 0} {
        error "fit: [format %.4g $target] Hz lies outside the band over $low to $high V"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set f_middle [expr {[fit::curve_frequency $curve $middle] - $target}]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# curve of one band from {v f ...} pairs, with the largest residual of the fit
proc fit::curve_from_points {points} {
    variable v0
    lassign [fit::quadratic $points $v0] f0 kvco kvco2
    set curve [dict create v0 $v0 f0 $f0 kvco $kvco kvco2 $kvco2]
    set residual 0.0
    foreach {v f} $points {
        set residual [expr {max($residual, abs([fit::curve_frequency $curve $v] - $f))}]
    }
    dict set curve residual $residual
    dict set curve points $points
    return $curve
}

# Every band at three levels in one run, loaded as top::vco_frequency loads it. vctrl steps
# through the levels, and each level is timed over the span of fit::sweep after the start-up at
# the first level and the settling at the others.
proc fit::band_sweep {band voltages code} {
    variable sweep
    lassign $sweep start settle span
    set points "0 [lindex $voltages 0]"
    set windows {}
    set time 0.0
    set index 0
    foreach v $voltages {
        if {$index == 0} {
            set from [expr {$start}]
        } else {
            lappend points [format %.6g [expr {$time + 0.05e-9}]] $v
            set from [expr {$time + $settle}]
        }
        set time [expr {$from + $span}]
        lappend points [format %.6g $time] $v
        lappend windows $from $time
        incr index
    }
    set tag sweep_band${band}_[string map {. _} [lindex $voltages 0]]
    set body [top::loaded_vco $band $code "pwl($points)"]
    append body ".options method=trap\n.tran $::top::step [format %.6g $time] 0 $::top::step\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "let vdiff = v(vco_p) - v(vco_n)\n"
    append body "wrdata [file join [bench::dir] $tag.dat] vdiff\nquit\n.endc\n"
    bench::ngspice [bench::deck $tag $body {spice/coils.spice}]
    set data [measure::read_wrdata [file join [bench::dir] $tag.dat]]
    set edges [measure::crossings [dict get $data time] [dict get $data vdiff] 0 rise]
    set result {}
    foreach v $voltages {from to} $windows {
        set inside [lmap t $edges {if {$t < $from || $t > $to} continue; set t}]
        lappend result $v [measure::frequency $inside]
    }
    return $result
}

proc fit::band_curve {band voltages code} {
    return [fit::curve_from_points [fit::band_sweep $band $voltages $code]]
}

# every band at three levels, with the ILFD at its calibrated code on the injection buffer
proc fit::bank {code} {
    variable bands
    variable band_points
    set bank [dict create]
    for {set band 0} {$band < $bands} {incr band} {
        dict set bank $band [fit::band_curve $band $band_points $code]
    }
    return $bank
}

# the logic's choice from every band's frequency at the preset, where the band search runs
proc fit::choose_band {bank target vpreset} {
    set vpreset [measure::number $vpreset "preset level"]
    set tried [dict create]
    dict for {band curve} $bank {
        dict set tried $band [fit::curve_frequency $curve $vpreset]
    }
    return [top::band_choice $tried $target]
}

# filter as the loop sees it

# Y = jwC2 + 1/(R + 1/(jwC1)) with C1 + C2 = total, solved by fixed-point steps
proc fit::filter_solve {total y_re y_im f} {
    variable pi
    foreach name {total y_re y_im f} {
        set $name [measure::number [set $name] $name]
    }
    if {$total <= 0 || $y_re <= 0 || $f <= 0} {
        error "fit: filter admittance fits no series R and C1 (C $total F, G $y_re S)"
    }
    set w [expr {2 * $pi * $f}]
    set c2 0.0
    for {set k 0} {$k < 100} {incr k} {
        set c1 [expr {$total - $c2}]
        if {$c1 <= 0} {
            error "fit: filter admittance leaves no C1"
        }
        set xc [expr {1.0 / ($w * $c1)}]
        set root [expr {1.0 / $y_re / $y_re - 4 * $xc * $xc}]
        if {$root < 0} {
            error "fit: filter admittance at $f Hz fits no series R and C1"
        }
        set r [expr {(1.0 / $y_re + sqrt($root)) / 2}]
        set c2 [expr {($y_im - $xc / ($r * $r + $xc * $xc)) / $w}]
    }
    return [dict create r $r c1 [expr {$total - $c2}] c2 $c2]
}

# filter, pump output at its code and vco varactors on vctrl, from the admittance there: at
# 10 kHz the total capacitance, at 3 MHz the series R and C1 against C2
proc fit::filter {band vctrl code} {
    lassign [top::bits $band 4] b0 b1 b2 b3
    lassign [top::bits $code 2] k0 k1
    set body "vsup vdd 0 {vdd}\n"
    append body [top::controls [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 1 tg_en 1 preset_en 0 \
        icp0 $k0 icp1 $k1 up 0 upb 1 dn 0 dnb 1 b0 $b0 b1 $b1 b2 $b2 b3 $b3]]
    append body [top::bias_line]
    append body "xcp vdd 0 cp_en icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
    append body "xlpf vdd 0 tg_en preset_en vpreset vctrl lpf\n"
    append body "xvco vdd 0 vco_en ibp_vco vctrl b0 b1 b2 b3 vco_p vco_n vco_ct vco\n"
    append body "xl vco_p vco_n vco_ct 0 coil_vco\n"
    append body "vhold hold 0 $vctrl\nrhold hold vctrl 1g\n"
    append body "iac 0 vctrl dc 0 ac 1\n"
    append body ".control\nac lin 1 10k 10k\nlet zlow_im = imag(v(vctrl))\nprint zlow_im\n"
    append body "ac lin 1 3meg 3meg\nlet ymid_re = real(1/v(vctrl))\nlet ymid_im = imag(1/v(vctrl))\n"
    append body "print ymid_re ymid_im\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck filter_band$band $body {spice/coils.spice}]]
    variable pi
    set zlow_im [bench::meas $log zlow_im]
    set total [expr {-1.0 / (2 * $pi * 1e4 * $zlow_im)}]
    return [fit::filter_solve $total [bench::meas $log ymid_re] [bench::meas $log ymid_im] 3e6]
}

# divider delay

# mean delay from each output edge back to the latest clock edge before it
proc fit::edge_delay {clock output} {
    set clock [measure::increasing $clock clock]
    set output [measure::numbers $output output]
    set delays {}
    set index 0
    foreach edge $output {
        while {$index + 1 < [llength $clock] && [lindex $clock $index+1] < $edge} {
            incr index
        }
        if {[lindex $clock $index] < $edge} {
            lappend delays [expr {$edge - [lindex $clock $index]}]
        }
    }
    if {[llength $delays] < 2} {
        error "fit: [llength $delays] output edges follow a clock edge, at least 2 are needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set spread [measure::peak_to_peak $delays]
    if {$spread > 0.2 * $mean + 5e-12} {
        error "fit: output delays spread over [format %.3g $spread] s, so the edges do not pair"
    }
    return $mean
}

# TSPC /8 from the ilfd_buf output to fb_clk, with the ILFD free-running at its code and
# fb_clk loaded by the detector and the buffered count /2. Besides the delay, the count of ILFD
# edges from the release of div_rst to the first fb_clk edge is returned, which places the first
# feedback edge after a release, and the delay of that release from the reference falling edge.
# div_rst comes from a kit flop clocked through one clock buffer by the reference /2, as the
# logic drives it. The /2 rises on the reference falling edge, so the release comes about half a
# period ahead of the next compared reference edge.
proc fit::divider_delay {code} {
    variable refdelay
    lassign [top::bits $code 3] c0 c1 c2
    set body [top::sources $refdelay]
    append body ".include [bench::cell_library]\n"
    append body [top::controls [dict create standby 0 vco_en 0 inj_bias_en 1 cp_en 1 rst 0 \
        c0 $c0 c1 $c1 c2 $c2]]
    append body "vset set_b 0 pwl(0 0 12n 0 12.05n {vdd})\nvzero zero 0 0\n"
    append body "xclock clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__clkbuf_2\n"
    append body "xflop clk_logic zero set_b 0 0 vdd vdd div_rst sky130_fd_sc_hd__dfstp_1\n"
    append body "cwire div_rst 0 10f\n"
    append body "xbref vdd 0 ref_clk ref_buf clk_buf\nxdivr vdd 0 rst ref_buf clk tspc_div2\n"
    append body "xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
    append body "vtank vtank 0 0.8\nrtp vtank vco_p 1k\nrtn vtank vco_n 1k\n"
    append body "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj\n"
    append body "xilfd vdd 0 standby ibp_ilfd vinj c0 c1 c2 inj ilfd_p ilfd_n ilfd_ct ilfd_cs ilfd\n"
    append body "xl ilfd_p ilfd_n ilfd_ct 0 coil_ilfd\nxlb ilfd_cs 0 0 coil_lb\n"
    append body "xbuf vdd 0 standby ilfd_p ilfd_n ilfd_clk ilfd_buf\n"
    append body "xdiv1 vdd 0 div_rst ilfd_clk div2 tspc_div2\n"
    append body "xdiv2 vdd 0 div_rst div2 div4 tspc_div2\n"
    append body "xdiv3 vdd 0 div_rst div4 fb_clk tspc_div2\n"
    append body "xbfb vdd 0 fb_clk fb_buf clk_buf\nxdivc vdd 0 div_rst fb_buf cnt_clk tspc_div2\n"
    append body "xpfd vdd 0 cp_en ref_clk fb_clk up upb dn dnb phase_ok pfd\n"
    append body "cok phase_ok 0 5f\ncup up 0 20f\ncupb upb 0 20f\ncdn dn 0 20f\ncdnb dnb 0 20f\n"
    append body ".ic v(ilfd_p)=1.0 v(ilfd_n)=0.4\n"
    # the release comes near 15 ns and fb_clk near 18 and 25 ns, the two edges that the delay needs
    append body ".options method=trap\n.tran 5p 27n 0 5p\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] divider_delay.dat] v(ref_clk) v(div_rst) v(ilfd_clk) v(fb_clk)\nquit\n.endc\n"
    bench::ngspice [bench::deck divider_delay $body {spice/coils.spice}]
    set data [measure::read_wrdata [file join [bench::dir] divider_delay.dat]]
    set half [expr {[bench::env vdd] / 2}]
    set release [lindex [measure::crossings [dict get $data time] [dict get $data v(div_rst)] $half fall] 0]
    if {$release eq ""} {
        error "fit: the logic's flop never released div_rst in the divider deck"
    }
    set falls [measure::crossings [dict get $data time] [dict get $data v(ref_clk)] $half fall]
    set clock [lmap t [top::edges $data v(ilfd_clk)] {if {$t < $release} continue; set t}]
    set output [lmap t [top::edges $data v(fb_clk)] {if {$t < $release} continue; set t}]
    set delay [fit::edge_delay $clock $output]
    return [dict create delay_s $delay first_count [fit::first_count $clock [lindex $output 0] $delay] \
        release_s [fit::release_delay $falls $release $::top::fref]]
}

# delay of a release from the latest reference falling edge before it
proc fit::release_delay {falls release fref} {
    set falls [measure::numbers $falls "reference falling edges"]
    set release [measure::number $release release]
    set cause {}
    foreach edge $falls {
        if {$edge < $release} {
            set cause $edge
        }
    }
    if {$cause eq ""} {
        error "fit: no reference falling edge before the release"
    }
    set delay [expr {$release - $cause}]
    if {$delay >= 0.5 / $fref} {
        error "fit: the release comes [format %.3g $delay] s after a reference falling edge, past the next rising edge"
    }
    return $delay
}

# clock edges up to the one that caused the first output edge, counted from the first
proc fit::first_count {clock first delay} {
    set clock [measure::numbers $clock clock]
    set cause [expr {[measure::number $first "first output edge"] - [measure::number $delay delay]}]
    set count 0
    foreach edge $clock {
        if {$edge > $cause + 0.25 * $delay} break
        incr count
    }
    if {$count == 0} {
        error "fit: the first output edge comes before any clock edge"
    }
    return $count
}

# pump

# charge slope, static offset and dc currents at one vctrl and code
proc fit::pump {vctrl code} {
    package require shelq::pump
    set slope [pump::slope $vctrl $code]
    foreach key {icp_eff_a offset_s up_a dn_a} {
        if {![dict exists $slope $key]} {
            error "fit: pump::slope gave no $key"
        }
        measure::number [dict get $slope $key] $key
    }
    return $slope
}

# Charge slope and static offset as the loop sees them: vctrl on the filter and the varactor
# load, fb_clk from the last feedback /2, and both detector inputs loaded by their clk_buf and
# /2. The pump bench holds vctrl with a source and drives fb from an ideal ramp, which at ss
# doubles the offset against the settled loop's. Each run holds one lag for a block of cycles
# and then another, and the last cycle of each block gives a point of the line.
proc fit::pump_loaded {vctrl code cvar {guess 20e-12}} {
    package require shelq::pump
    variable loaded
    lassign $loaded half count
    set cpu 0.0
    set tag [string map {. _ - m} pump_loaded_[format %.3f $vctrl]_$code]
    for {set pass 1} {1} {incr pass} {
        set lags [list [expr {$guess - $half}] [expr {$guess + $half}]]
        set run [fit::loaded_run ${tag}_$pass $vctrl $code $cvar $lags $count]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        set line [fit::block_line [dict get $run offsets] [dict get $run charges] $count]
        set offset [dict get $line offset_s]
        if {abs($offset - $guess) <= 2 * $half} {
            break
        }
        if {$pass == 3} {
            error "fit: loaded static offset at $vctrl V, code $code not bracketed within $pass runs,\
                last about [format %.3g $offset] s"
        }
        set guess $offset
    }
    lassign [pump::dc $vctrl $code] up dn
    return [dict merge $line [dict create up_a $up dn_a $dn cpu_s $cpu \
        offsets [dict get $run offsets] charges [dict get $run charges]]]
}

# Detector, pump, filter and varactor load, with count cycles at each of the lags after two at
# the first. The reference comes through 50 Ohm like the pump bench's, and div4 clocks the last
# /2 so that fb_clk rises the lag after the reference, less the guessed delay of the /2.
proc fit::loaded_run {tag vctrl code cvar lags count} {
    variable tspc_delay
    variable loaded
    set step [lindex $loaded 2]
    set period [pump::period]
    set vdd [bench::env vdd]
    set dir [bench::dir]
    # the div4 edges of the first cycle come three quarters of a period ahead of its reference
    set lead 6e-9
    set ref {}
    set falls {}
    set driven [concat [lrepeat 2 [lindex $lags 0]] [lrepeat $count [lindex $lags 0]] [lrepeat $count [lindex $lags 1]]]
    set k 0
    foreach lag $driven {
        set time [expr {$lead + $k * $period}]
        lappend ref $time
        lappend falls [expr {$time + $lag - $tspc_delay}]
        incr k
    }
    set stop [expr {$lead + ($k - 0.5) * $period + 0.1e-9}]
    set body "vsup vdd 0 {vdd}\nvstb standby 0 0\nvon on 0 {vdd}\nvoff off 0 0\n"
    append body [pump::code_lines $code]
    append body [pump::clock ref ref $ref]
    append body [pump::divider_lines $falls]
    append body [pump::input_loads]
    append body "xbias vdd 0 standby off off on ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
    append body "xpfd vdd 0 on ref fb up upb dn dnb phase_ok pfd\n"
    append body "xcp vdd 0 on icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
    append body "vsense vctrl filter 0\n"
    append body "xlpf vdd 0 on off vpreset filter lpf\n"
    append body "cvar vctrl 0 $cvar\ncok phase_ok 0 5f\n"
    append body ".ic v(vctrl)=$vctrl v(filter)=$vctrl v(xlpf.nr)=$vctrl v(xlpf.nc)=$vctrl\n"
    append body ".options method=trap\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\n"
    append body "tran $step [format %.12e $stop] 0 $step\nrusage time\n"
    append body "wrdata [file join $dir $tag.dat] i(vsense) v(ref) v(fb)\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck $tag $body {}]]
    set data [measure::read_wrdata [file join $dir $tag.dat]]
    set half [expr {$vdd / 2}]
    set times [dict get $data time]
    set measured [lrange [measure::crossings $times [dict get $data v(ref)] $half rise] 2 end]
    if {[llength $measured] != 2 * $count} {
        error "fit: $tag has [expr {[llength $measured] + 2}] reference edges, [expr {2 * $count + 2}] were driven"
    }
    set offsets [pump::offsets $measured [measure::crossings $times [dict get $data v(fb)] $half rise] $period]
    foreach offset $offsets lag [lrange $driven 2 end] {
        if {abs($offset - $lag) > 4 * $tspc_delay} {
            error "fit: fb_clk of $tag lags the reference by [format %.3g $offset] s where $lag s was driven"
        }
    }
    # the current into the filter is pump charge, so a lagging feedback gives a positive charge
    return [dict create cpu_s [bench::cpu $log] offsets $offsets \
        charges [pump::cycle_charges $times [dict get $data i(vsense)] $measured $period]]
}

# Line through the last cycle of each of two blocks of count cycles at one lag each. The lag
# must hold within a block, and the charge must have stopped moving by its last cycle.
proc fit::block_line {offsets charges count} {
    set offsets [measure::numbers $offsets offsets]
    set charges [measure::numbers $charges charges]
    if {![string is integer -strict $count] || $count < 2} {
        error "fit: a block needs at least two cycles, not \"$count\""
    }
    if {[llength $offsets] != 2 * $count || [llength $charges] != 2 * $count} {
        error "fit: two blocks of $count cycles need [expr {2 * $count}] offsets and charges,\
            got [llength $offsets] and [llength $charges]"
    }
    set points {}
    foreach first [list 0 $count] {
        set last [expr {$first + $count - 1}]
        set lags [lrange $offsets $first $last]
        if {[measure::peak_to_peak $lags] > 1e-12} {
            error "fit: the lag moves by [format %.3g [measure::peak_to_peak $lags]] s within a block"
        }
        lappend points [lindex $lags end] [lindex $charges $last] [lindex $charges $last-1]
    }
    lassign $points x0 y0 before0 x1 y1 before1
    if {abs($x1 - $x0) < 1e-12} {
        error "fit: the two blocks hold the same lag"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    if {$slope <= 0} {
        error "fit: charge falls from [format %.3g $y0] C to [format %.3g $y1] C as the feedback lags more,\
            wrong sign or swapped inputs"
    }
    foreach y [list $y0 $y1] before [list $before0 $before1] {
        if {abs($y - $before) > 0.05 * abs($y1 - $y0)} {
            error "fit: the charge still moves by [format %.3g [expr {$y - $before}]] C a cycle at the end of a block"
        }
    }
    return [dict create icp_eff_a $slope offset_s [expr {$x0 - $y0 / $slope}]]
}

# Pump of the model from its slope gain at the static offset and its dc currents. The wider
# pulse at the static offset belongs to UP when the offset is positive (feedback lagging), and
# its current sets the slope. With tau at zero the slope gain holds at every offset. Otherwise
# the dc currents hold for wide pulses and an excess current that decays with tau after each
# turn-on makes up the slope gain near lock.
proc fit::pump_params {slope overlap {tau 0}} {
    foreach key {icp_eff_a offset_s up_a dn_a} {
        if {![dict exists $slope $key]} {
            error "fit: pump slope lacks $key"
        }
        set $key [measure::number [dict get $slope $key] $key]
    }
    set overlap [measure::number $overlap overlap]
    set icp [expr {(abs($up_a) + abs($dn_a)) / 2}]
    if {$icp <= 0 || $icp_eff_a <= 0 || $overlap <= 0 || $tau < 0} {
        error "fit: the pump fit needs positive currents, gain and overlap"
    }
    if {abs($offset_s) >= $overlap} {
        error "fit: static offset $offset_s s exceeds the reset overlap $overlap s"
    }
    set wide [expr {$overlap + abs($offset_s)}]
    if {$tau == 0} {
        set excess 0.0
        set wider $icp_eff_a
        set narrower [expr {$icp_eff_a * $wide / $overlap}]
    } else {
        # equal charge from the two pulses, with the dc mean kept
        set wider $icp
        for {set k 0} {$k < 50} {incr k} {
            set excess [expr {max(0.0, ($icp_eff_a / $wider - 1.0) * exp($wide / $tau))}]
            set ratio [expr {[fit::pulse_charge $wide $excess $tau] / [fit::pulse_charge $overlap $excess $tau]}]
            set wider [expr {2 * $icp / (1 + $ratio)}]
        }
        set narrower [expr {$wider * $ratio}]
    }
    if {$offset_s >= 0} {
        lassign [list $wider $narrower] up dn
    } else {
        lassign [list $narrower $wider] up dn
    }
    return [dict create icp [expr {($up + $dn) / 2}] icp_slope $icp_eff_a icp_up $up icp_dn $dn \
        pump_excess $excess pump_tau $tau]
}

# net charge of the model's pump in one cycle at a phase offset
proc fit::net_charge {params overlap offset} {
    set tau [dict get $params pump_tau]
    set excess [expr {$tau > 0 ? [dict get $params pump_excess] : 0.0}]
    set tau [expr {$tau > 0 ? $tau : 1.0}]
    set up [expr {$overlap + max($offset, 0.0)}]
    set dn [expr {$overlap + max(-$offset, 0.0)}]
    return [expr {[dict get $params icp_up] * [fit::pulse_charge $up $excess $tau] \
        - [dict get $params icp_dn] * [fit::pulse_charge $dn $excess $tau]}]
}

# Decay time of the excess from the slope over the two wide offsets of pump::slope, which lies
# between the dc current and the slope gain when the excess fades with pulse width. Zero means
# that no decaying excess fits, and the slope gain then holds at every offset.
proc fit::pump_tau {slope overlap} {
    foreach key {wide_a offsets charges} {
        if {![dict exists $slope $key]} {
            error "fit: pump slope lacks $key"
        }
    }
    lassign [lrange [measure::numbers [dict get $slope offsets] offsets] end-1 end] left right
    if {$right <= $left} {
        error "fit: the wide offsets of the pump slope are not in order"
    }
    set wide [measure::number [dict get $slope wide_a] wide_a]
    set icp [expr {(abs([dict get $slope up_a]) + abs([dict get $slope dn_a])) / 2}]
    if {$wide >= [dict get $slope icp_eff_a] || $wide <= $icp} {
        return 0.0
    }

    # the secant of the model grows with tau, so tau is bisected on a log scale
    set low 1e-12
    set high 10e-9
    for {set i 0} {$i < 60} {incr i} {
        set tau [expr {sqrt($low * $high)}]
        set params [fit::pump_params $slope $overlap $tau]
        set secant [expr {([fit::net_charge $params $overlap $right] - [fit::net_charge $params $overlap $left]) \
            / ($right - $left)}]
        if {$secant < $wide} {
            set low $tau
        } else {
            set high $tau
        }
    }
    return [expr {sqrt($low * $high)}]
}

# charge of one pump pulse of width w for unit dc current
proc fit::pulse_charge {width excess tau} {
    return [expr {$width + $excess * $tau * (1 - exp(-$width / $tau))}]
}

# Slope gain at another code or vctrl, from a measured slope scaled by the dc currents. The
# static offset is kept, because it comes from the detector overlap more than from the code.
proc fit::scaled_slope {measured vctrl code} {
    package require shelq::pump
    set reference [expr {(abs([dict get $measured up_a]) + abs([dict get $measured dn_a])) / 2}]
    lassign [pump::dc $vctrl $code] up dn
    set scale [expr {($up + $dn) / 2 / $reference}]
    return [dict create icp_eff_a [expr {[dict get $measured icp_eff_a] * $scale}] \
        offset_s [dict get $measured offset_s] up_a $up dn_a $dn scale $scale]
}

# worst over the reference ends

# lowest and highest bandwidth and lowest margin over a list of loop_figures dicts
proc fit::worst_ends {figures} {
    if {[llength $figures] < 1} {
        error "fit: no loop figures"
    }
    set bandwidths {}
    set margins {}
    foreach item $figures {
        foreach key {bandwidth_mhz phase_margin_deg} {
            if {![dict exists $item $key]} {
                error "fit: loop figures lack $key"
            }
        }
        lappend bandwidths [dict get $item bandwidth_mhz]
        lappend margins [dict get $item phase_margin_deg]
    }
    return [dict create \
        bandwidth_low_mhz [lindex [measure::worst $bandwidths min] 0] \
        bandwidth_high_mhz [lindex [measure::worst $bandwidths max] 0] \
        phase_margin_deg [lindex [measure::worst $margins min] 0]]
}

# fitted values file

proc fit::write_values {path values} {
    variable keys
    set out [open $path w]
    foreach key $keys {
        if {![dict exists $values $key]} {
            close $out
            error "fit: no value for $key"
        }
        puts $out [list $key [dict get $values $key]]
    }
    close $out
}

# a fitted values file as a dict, with every key present and every value a number
proc fit::read_values {path} {
    variable keys
    variable list_lengths
    if {![file isfile $path]} {
        error "fit: no fitted values file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 2} {
            error "fit: unreadable line in $path: $line"
        }
        dict set values {*}$line
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "fit: $path has no $key"
        }
        set value [dict get $values $key]
        if {$key eq "corner"} continue
        set length [expr {[dict exists $list_lengths $key] ? [dict get $list_lengths $key] : 1}]
        if {[llength $value] != $length} {
            error "fit: $key in $path has [llength $value] values, not $length"
        }
        measure::numbers $value $key
    }
    return $values
}

# every fitted value at the running corner

# ILFD code, free-running frequencies and locking window at the reference
proc fit::ilfd {fref} {
    package require shelq::ilfd
    variable codes
    set free {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend free [ilfd::free_frequency $code]
    }
    set calibration [ilfd::calibrate $fref]
    set code [dict get $calibration code]
    return [dict merge [fit::ilfd_window $code] [dict create code $code free $free \
        target [dict get $calibration target_hz] offset_pct [dict get $calibration offset_pct]]]
}

# locking window at a code as the Adler range of the model, both at the ILFD output rate
proc fit::ilfd_window {code} {
    package require shelq::ilfd
    # The model takes the edges placed from the slip beats, not the confirmed ones, which lie
    # one resolution (0.75 % at three steps) inside them and would shrink the lock range.
    set window [ilfd::window $code ilfd 3]
    set low [dict get $window estimate_low_hz]
    set high [dict get $window estimate_high_hz]
    if {$high <= $low} {
        error "fit: ILFD window at code $code is empty ($low to $high Hz)"
    }
    return [dict create f_low $low f_high $high \
        ffree [expr {($low + $high) / 8}] flock [expr {($high - $low) / 8}]]
}

proc fit::detector {} {
    package require shelq::pump
    set detector [pump::detector]
    foreach key {reset_overlap_s delay_s} {
        if {![dict exists $detector $key]} {
            error "fit: pump::detector gave no $key"
        }
        measure::number [dict get $detector $key] $key
    }
    return $detector
}

# clk cycles that the logic waits after wake before it closes the TG, from its reset value
proc fit::wake_cycles {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root rtl shelq_ctrl.sv]
    }
    if {![file isfile $path]} {
        error "fit: no logic source $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set found [regexp -all -inline {wake_cycles\s*<=\s*8'd([0-9]+)\s*;} $text]
    if {[llength $found] != 2} {
        error "fit: [expr {[llength $found] / 2}] reset values of wake_cycles in $path, one expected"
    }
    return [lindex $found 1]
}

# wake delay and standby droop at the operating point; droop_v is negative when C1 falls
proc fit::wake {point ilfd_code} {
    set wake [top::wake [dict create band [dict get $point band] code $ilfd_code \
        icp_code [dict get $point icp_code] vctrl [dict get $point vctrl]]]
    foreach key {wake_s droop_v} {
        if {![dict exists $wake $key]} {
            error "fit: top::wake gave no $key"
        }
        measure::number [dict get $wake $key] $key
    }
    return $wake
}

# the chosen band, its curve over the window and the operating vctrl, gain and pump code
proc fit::operating_point {bank fref code vpreset {curves {}}} {
    variable n
    variable curve_points
    set target [expr {$n * $fref}]
    set band [fit::choose_band $bank $target $vpreset]
    if {[dict exists $curves $band]} {
        set curve [dict get $curves $band]
    } else {
        set points [dict get $bank $band points]
        set missing [lmap v $curve_points {if {[lsearch -real [dict keys $points] $v] >= 0} continue; set v}]
        set curve [fit::curve_from_points [concat $points [fit::band_sweep $band $missing $code]]]
    }
    set vctrl [fit::solve_curve $curve $target]
    return [dict create fref $fref band $band curve $curve vctrl $vctrl \
        kvco [fit::curve_gain $curve $vctrl] icp_code [top::pump_code $band]]
}

# loop parameters at one operating point, for model::loop_figures and model::run_loop
proc fit::loop_at {point detector filter slope {tau 0}} {
    set curve [dict get $point curve]
    set overlap [dict get $detector reset_overlap_s]
    set params [fit::pump_params $slope $overlap $tau]
    dict set params f0 [dict get $curve f0]
    dict set params v0 [dict get $curve v0]
    dict set params kvco [dict get $curve kvco]
    dict set params kvco2 [dict get $curve kvco2]
    dict set params fref [dict get $point fref]
    dict set params pfd_reset $overlap
    dict set params pfd_delay [dict get $detector delay_s]
    dict set params r [dict get $filter r]
    dict set params c1 [dict get $filter c1]
    dict set params c2 [dict get $filter c2]
    dict set params vpreset [dict get $point vctrl]
    return $params
}

# Parameters of the model for the loop bench, fitted at the preset band, vctrl and codes. The
# caller adds step, tstop and fref of its own run.
proc fit::loop_params {preset} {
    variable curve_points
    set band [dict get $preset band]
    set vctrl [dict get $preset vctrl]
    set code [expr {[dict exists $preset icp_code] ? [dict get $preset icp_code] : [top::pump_code $band]}]
    set curve [fit::band_curve $band $curve_points [dict get $preset code]]
    set point [dict create fref $top::fref band $band curve $curve vctrl $vctrl \
        kvco [fit::curve_gain $curve $vctrl] icp_code $code]
    set detector [fit::detector]
    set slope [fit::pump $vctrl $code]
    set tau [fit::pump_tau $slope [dict get $detector reset_overlap_s]]
    set params [fit::loop_at $point $detector [fit::filter $band $vctrl $code] $slope $tau]
    dict set params div_delay [dict get [fit::divider_delay [dict get $preset code]] delay_s]
    set window [fit::ilfd_window [dict get $preset code]]
    dict set params ilfd_free [dict get $window ffree]
    dict set params ilfd_lock [dict get $window flock]
    return $params
}

# Every fitted value at the running corner. Each reference end gets its own band, vctrl and pump
# code, and the keys of the fitted values file are taken at 150 MHz.
proc fit::corner {} {
    variable codes
    set values [dict create corner [bench::env corner] vdd [bench::env vdd]]
    set ilfd [fit::ilfd 150e6]
    set bank [fit::bank [dict get $ilfd code]]
    foreach key {f0 kvco kvco2} name {vco_band_hz kvco_hz_v kvco2_hz_v2} {
        dict set values $name [lmap band [dict keys $bank] {dict get $bank $band $key}]
    }

    set vpreset [fit::preset_voltage]
    set curves [dict create]
    set points [dict create]
    foreach fref {147.5e6 150e6 152.5e6} {
        set point [fit::operating_point $bank $fref [dict get $ilfd code] $vpreset $curves]
        dict set curves [dict get $point band] [dict get $point curve]
        dict set points $fref $point
    }

    set detector [fit::detector]
    set wake [fit::wake [dict get $points 150e6] [dict get $ilfd code]]

    # One loaded charge-slope run at 150 MHz, and every other code and vctrl scaled by its dc
    # currents. It gives the slope near lock only, so the model's pump is linear (tau 0), which
    # the detector's flat charge slope over 50 ps either side of the offset allows.
    set nominal [dict get $points 150e6]
    set cvar [top::varactor_load [dict get $nominal band] [dict get $ilfd code] [dict get $nominal vctrl]]
    set measured [fit::pump_loaded [dict get $nominal vctrl] [dict get $nominal icp_code] $cvar]
    set tau 0.0
    set gains {}
    for {set code 0} {$code < 4} {incr code} {
        set slope [fit::scaled_slope $measured [dict get $nominal vctrl] $code]
        lappend gains [dict get $slope icp_eff_a]
        dict set nominal slopes $code $slope
    }
    dict set points 150e6 $nominal

    # each end at the code the logic sets for its band
    set ends [dict create]
    dict for {fref point} $points {
        set band [dict get $point band]
        set code [dict get $point icp_code]
        set slope [fit::scaled_slope $measured [dict get $point vctrl] $code]
        set filter [fit::filter $band [dict get $point vctrl] $code]
        dict set point slope $slope
        dict set point filter $filter
        dict set point params [fit::loop_at $point $detector $filter $slope $tau]
        dict set ends $fref $point
    }
    dict set ends 150e6 measured $measured
    dict set ends 150e6 tau $tau

    set filter [dict get $ends 150e6 filter]
    dict set values ilfd_code_hz [dict get $ilfd free]
    dict set values ilfd_target_hz [dict get $ilfd target]
    dict set values ilfd_lock_hz [dict get $ilfd flock]
    dict set values icp_code_a $gains
    dict set values r_ohm [dict get $filter r]
    dict set values c1_f [dict get $filter c1]
    dict set values c2_f [dict get $filter c2]
    dict set values vpreset_v $vpreset
    dict set values pfd_reset_s [dict get $detector reset_overlap_s]
    dict set values pfd_delay_s [dict get $detector delay_s]
    set divider [fit::divider_delay [dict get $ilfd code]]
    dict set values div_delay_s [dict get $divider delay_s]
    dict set values wake_s [dict get $wake wake_s]
    dict set values droop_v [dict get $wake droop_v]
    return [dict create values $values ends $ends ilfd $ilfd wake $wake detector $detector bank $bank \
        divider $divider]
}

# Pump currents after cp_en at the preset level, each as a gain over its settled value on
# 5 ns means, reduced to the points of a line within 1 % of them
proc fit::pump_wake {vctrl code} {
    package require shelq::pump
    set run [pump::wake_run pump_wake $vctrl $code 1.2e-6]
    set result [dict create cpu_s [dict get $run cpu_s]]
    foreach side {up dn} {
        set gains [pump::wake_gains [dict get $run times] [dict get $run $side] 5e-9]
        dict set result $side [pump::wake_points $gains 0.01]
    }
    return $result
}

# level that the preset leaves on vctrl with the TG closed
proc fit::preset_voltage {} {
    set body "vsup vdd 0 {vdd}\n"
    append body [top::controls [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 1]]
    append body [top::bias_line]
    append body "xlpf vdd 0 vdd vdd vpreset vctrl lpf\n"
    append body ".op\n.control\nrun\nprint v(vctrl)\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck preset $body {}]]
    if {![regexp {v\(vctrl\) = ([-+0-9.eE]+)} $log -> level]} {
        error "fit: no preset level in the log"
    }
    return $level
}
