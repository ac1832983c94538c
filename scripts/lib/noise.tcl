package provide shelq::noise 1.0
package require shelq::bench
package require shelq::measure
package require shelq::model
package require shelq::top

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable integration_band {1e4 40e6}
    variable boltzmann 1.380649e-23

    # reference source of the architecture, with a close-in slope of -10 dB a decade
    variable reference_floor_dbc -150.0
    variable reference_close_dbc -130.0
    variable reference_close_hz 1e4

    # charge kicks for the impulse sensitivity, golden-ratio spaced so that they cover the cycle
    # whatever the exact period. 2 fC moves the phase by a few mrad, well inside small signal.
    variable kicks 32
    variable kick_charge 2e-15
    variable kick_width_cycles 0.05
    variable kick_spacing_cycles 6.618034
    variable skip_cycles 3
    variable settle_cycles 60
    variable quiet_cycles 20
    variable steps_per_cycle 200
    variable frozen_points 16
}

# loop and operating point for the decks, with the codes and vctrl of the fit
proc noise::settings {params} {
    set params [dict merge [model::defaults] $params]
    foreach key {band vctrl icp_code ilfd_code} {
        if {![dict exists $params $key]} {
            error "noise: the parameters carry no $key"
        }
    }
    return $params
}

proc noise::carrier {params} {
    return [expr {[dict get $params n] * [dict get $params fref]}]
}

proc noise::kelvin {} {
    return [expr {[bench::env temp] + 273.15}]
}

# supply, enables and band bits of the vco, and vctrl held at its lock value
proc noise::vco_supply {params} {
    set body "vsup vdd 0 {vdd}\n"
    append body [top::controls [dict merge [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 0] [noise::band_bits $params]]]
    append body "vctl vctrl 0 [dict get $params vctrl]\n"
    append body [top::bias_line]
    return $body
}

proc noise::band_bits {params} {
    lassign [top::bits [dict get $params band] 4] b0 b1 b2 b3
    return [dict create b0 $b0 b1 $b1 b2 $b2 b3 $b3]
}

# ngspice ascii rawfile: dict of vector name to values, names in file order under "names"
proc noise::read_raw {path} {
    if {![file isfile $path]} {
        error "noise: no rawfile $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set count ""
    set points ""
    set names {}
    set row 0
    while {$row < [llength $lines]} {
        set line [lindex $lines $row]
        incr row
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            if {$count eq ""} {
                error "noise: rawfile $path gives no variable count"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [regexp -all -inline {\S+} [lindex $lines $row]]
                incr row
                if {[llength $fields] < 2 || [lindex $fields 0] != $k} {
                    error "noise: rawfile $path variable $k is garbled"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {[string match Values:* $line]} {
            break
        }
    }
    if {$points eq "" || ![llength $names] || $row >= [llength $lines]} {
        error "noise: rawfile $path has no header or no values"
    }

    set values {}
    foreach line [lrange $lines $row end] {
        lappend values {*}[regexp -all -inline {\S+} $line]
    }
    set width [expr {[llength $names] + 1}]
    if {[llength $values] != $points * $width} {
        error "noise: rawfile $path holds [llength $values] numbers, not $points points of [llength $names] vectors"
    }
    set columns [lmap name $names {list}]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $width}]
        if {[lindex $values $base] != $point} {
            error "noise: rawfile $path point $point is out of order"
        }
        for {set k 0} {$k < [llength $names]} {incr k} {
            set cell [lindex $values [expr {$base + 1 + $k}]]
            if {![string is double -strict $cell] || $cell != $cell} {
                error "noise: rawfile $path point $point of [lindex $names $k] is not a number: $cell"
            }
            lset columns $k end+1 [expr {double($cell)}]
        }
    }
    set result [dict create names $names]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# output noise density by top-level instance, from the per-device vectors of a noise run
# (onoise.m.xcp.xmup.m..., onoise_r.xlpf.xr1.x0.rbody or onoise_rc_up). Parts such as .id or
# _thermal are left out, because their device's own vector already holds them.
proc noise::device_groups {raw} {
    set names [dict get $raw names]
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set groups [dict create]
    set points [llength [dict get $raw frequency]]
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        # top-level devices are the bench's own, such as the control lines' resistance
        if {![regexp {^onoise[._][a-z]+\.([^.]+)\.} $name -> group]} {
            set group bench
        }
        set part 0
        set stem $name
        while {[regexp {^(.+)[._][^._]+$} $stem -> stem]} {
            if {[dict exists $known $stem]} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        if {![dict exists $groups $group]} {
            dict set groups $group [lrepeat $points 0.0]
        }
        set sum [lmap a [dict get $groups $group] b [dict get $raw $name] {expr {$a + $b}}]
        dict set groups $group $sum
    }

    # the groups must add up to the total, or a device was missed or counted twice
    set total [dict get $raw onoise_spectrum]
    for {set k 0} {$k < $points} {incr k} {
        set sum 0.0
        dict for {group values} $groups {
            set sum [expr {$sum + [lindex $values $k]}]
        }
        set reference [lindex $total $k]
        if {abs($sum - $reference) > 0.01 * $reference} {
            error "noise: device contributions add up to $sum, the total is $reference at point $k"
        }
    }
    return $groups
}

# input-referred densities of each group, divided by the gain the total shows
proc noise::input_referred {raw groups} {
    set result [dict create]
    dict for {group values} $groups {
        dict set result $group [lmap value $values output [dict get $raw onoise_spectrum] input [dict get $raw inoise_spectrum] {
            expr {$value * $input / $output}
        }]
    }
    return $result
}

# Pump with up and down both on, as in the reset overlap, with the bias and the filter at lock.
# The choke holds vctrl at its lock value for the operating point and is open above 1 kHz.
proc noise::pump_noise {params} {
    set params [noise::settings $params]
    lassign [top::bits [dict get $params icp_code] 2] icp0 icp1
    set body "vsup vdd 0 {vdd}\n"
    append body [top::controls [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 1 tg_en 1 preset_en 0 \
        icp0 $icp0 icp1 $icp1 up 1 upb 0 dn 1 dnb 0]]
    append body [top::bias_line]
    append body "xcp vdd 0 cp_en icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
    append body "xlpf vdd 0 tg_en preset_en vpreset vctrl lpf\n"
    append body "vhold hold 0 [dict get $params vctrl]\nlhold hold vctrl 1e6\n"
    append body "iac 0 vctrl dc 0 ac 1\n"
    append body ".control\nset sqrnoise\nset filetype=ascii\n"
    # the sweep passes the overlap's first null, so that every harmonic that folds is in the table
    append body "noise v(vctrl) iac dec 10 1e3 1e10 1\n"
    append body "setplot noise1\nwrite pump_noise.raw all\nrusage all\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck pump_noise $body {}]]
    set raw [noise::read_raw [file join [bench::dir] pump_noise.raw]]
    set groups [noise::input_referred $raw [noise::device_groups $raw]]
    foreach group {xcp xbias xlpf} {
        if {![dict exists $groups $group]} {
            error "noise: no noise from $group in the pump run"
        }
    }
    # the control lines' resistance stands in for the detector's drive of the switches
    set pump [dict get $groups xcp]
    if {[dict exists $groups bench]} {
        set pump [lmap a $pump b [dict get $groups bench] {expr {$a + $b}}]
    }
    return [dict create frequency [dict get $raw frequency] \
        pump $pump bias [dict get $groups xbias] filter [dict get $groups xlpf] \
        cpu_s [bench::cpu $log]]
}

# the ilfd at its calibrated code with its buffer, which locks to the vco through vco_buf_inj
proc noise::injection_load {params} {
    lassign [top::bits [dict get $params ilfd_code] 3] c0 c1 c2
    set body [top::controls [dict create c0 $c0 c1 $c1 c2 $c2]]
    append body "xilfd vdd 0 standby ibp_ilfd vinj c0 c1 c2 inj ilfd_p ilfd_n ilfd_ct ilfd_cs ilfd\n"
    append body "xli ilfd_p ilfd_n ilfd_ct 0 coil_ilfd\nxlb ilfd_cs 0 0 coil_lb\n"
    append body "xbuf vdd 0 standby ilfd_p ilfd_n ilfd_clk ilfd_buf\n"
    return $body
}

# vco at the band and vctrl of lock, loaded by its buffers, the cml divider and the ilfd, with
# alternating differential charge kicks into the tank after it settles
proc noise::isf_run {params} {
    variable kicks
    variable kick_charge
    variable kick_width_cycles
    variable kick_spacing_cycles
    variable settle_cycles
    variable quiet_cycles
    variable steps_per_cycle
    set params [noise::settings $params]
    set period [expr {1.0 / [noise::carrier $params]}]
    set step [format %.4g [expr {$period / $steps_per_cycle}]]
    set width [expr {$kick_width_cycles * $period}]
    set peak [expr {$kick_charge / $width}]

    set first [expr {($settle_cycles + $quiet_cycles) * $period}]
    set pwl "0 0"
    set times {}
    set charges {}
    for {set k 0} {$k < $kicks} {incr k} {
        set centre [expr {$first + $k * $kick_spacing_cycles * $period}]
        set sign [expr {$k % 2 ? -1 : 1}]
        append pwl [format " %.6e 0 %.6e %.6e %.6e 0" [expr {$centre - $width}] $centre [expr {$sign * $peak}] [expr {$centre + $width}]]
        lappend times $centre
        lappend charges [expr {$sign * $kick_charge}]
    }
    set stop [expr {$first + ($kicks * $kick_spacing_cycles + 4) * $period}]

    set body [noise::vco_supply $params]
    append body [top::vco_cells]
    append body "xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2\n"
    append body [noise::injection_load $params]
    append body "ikick vco_n vco_p pwl($pwl)\n"
    append body ".ic v(vco_p)=0.9 v(vco_n)=0.7 v(ilfd_p)=1.0 v(ilfd_n)=0.4\n"
    append body ".options method=trap\n"
    append body ".tran $step [format %.6e $stop] 0 $step\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "let vd = v(vco_p) - v(vco_n)\n"
    append body "let vi = v(ilfd_p) - v(ilfd_n)\n"
    append body "wrdata [file join [bench::dir] isf.dat] vd vi v(vco_p) v(vco_n)\nrusage all\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck isf $body {spice/coils.spice}]]
    set data [measure::read_wrdata [file join [bench::dir] isf.dat]]
    set time [dict get $data time]
    set rising [measure::crossings $time [dict get $data vd] 0 rise]
    set settled [expr {$settle_cycles * $period}]
    set crossings [lmap t $rising {if {$t < $settled} continue; set t}]
    if {[llength $crossings] < $quiet_cycles + $kicks} {
        error "noise: the vco gave [llength $crossings] settled crossings"
    }

    # a slipping ilfd would pull the tank at the beat and spoil the steps
    set divided [lmap t [measure::crossings $time [dict get $data vi] 0 rise] {if {$t < $settled} continue; set t}]
    set ratio [expr {[measure::frequency $crossings] / [measure::frequency $divided]}]
    if {abs($ratio / 4 - 1) > 1e-3} {
        error "noise: the ilfd at code [dict get $params ilfd_code] runs at 1/[format %.4f $ratio] of the vco, not locked"
    }
    return [dict create crossings $crossings kick_time $times kick_charge $charges \
        data $data cpu_s [bench::cpu $log]]
}

# tank voltages at evenly spaced points of one quiet cycle, from the first settled rising crossing
proc noise::cycle_points {isf count} {
    set data [dict get $isf data]
    set crossings [dict get $isf crossings]
    set start [lindex $crossings 0]
    set period [expr {[lindex $crossings 1] - $start}]
    set points {}
    for {set m 0} {$m < $count} {incr m} {
        set at [expr {$start + $m * $period / $count}]
        lappend points [list [expr {double($m) / $count}] \
            [noise::sample $data v(vco_p) $at] [noise::sample $data v(vco_n) $at]]
    }
    return $points
}

# linear interpolation of a written vector at one time
proc noise::sample {data vector at} {
    set times [dict get $data time]
    set values [dict get $data $vector]
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "noise: $at lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Noise current between the tank nodes with each held at its voltage at one point of the
# cycle. The coil is replaced by noiseless resistors to the tap, because its series
# resistance would be shorted by the held nodes at low frequency. Its loss is taken at the
# carrier by noise::tank_loss instead.
proc noise::frozen_noise {params points} {
    set params [noise::settings $params]
    set body [noise::vco_supply $params]
    append body "xvco vdd 0 vco_en ibp_vco vctrl b0 b1 b2 b3 vco_p vco_n vco_ct vco\n"
    append body "rtap_p vco_ct vco_p 1 noisy=0\nrtap_n vco_ct vco_n 1 noisy=0\n"
    lassign [lindex $points 0] phase vp vn
    append body "vfp vco_p 0 dc $vp ac 1\nvfn vco_n 0 dc $vn\n"
    append body "hhalf half 0 vfp 0.5\nhdiff diff half vfn -0.5\n"
    append body ".control\nset sqrnoise\nset wr_vecnames\nset wr_singlescale\n"
    set plot 1
    foreach point $points {
        lassign $point phase vp vn
        append body "alter vfp = $vp\nalter vfn = $vn\n"
        append body "noise v(diff) vfp dec 10 1e3 1e10\n"
        append body "setplot noise$plot\nwrdata [file join [bench::dir] frozen_$plot.dat] onoise_spectrum\n"
        incr plot 2
    }
    append body "rusage all\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck frozen $body {}]]
    set result {}
    set plot 1
    foreach point $points {
        set data [measure::read_wrdata [file join [bench::dir] frozen_$plot.dat]]
        lappend result [list [lindex $point 0] [dict get $data frequency] [dict get $data onoise_spectrum]]
        incr plot 2
    }
    return [dict create points $result cpu_s [bench::cpu $log]]
}

# excess of a density over its white level, up to a frequency
proc noise::excess {frequency density white limit} {
    set kept {}
    set excess {}
    foreach f $frequency value $density {
        if {$f > $limit} {
            break
        }
        lappend kept $f
        # a floor keeps the table positive where the excess has died out
        lappend excess [expr {max($value - $white, 1e-40)}]
    }
    return [list $kept $excess]
}

# white level at the carrier and the low-frequency excess over it, for each frozen point
proc noise::split_flicker {frequency density carrier} {
    set white [noise::interpolate $frequency $density $carrier]
    return [list $white {*}[noise::excess $frequency $density $white $carrier]]
}

# The white level of a current that reaches vctrl only during the reset overlap is read at the
# reference harmonics, not at one frequency, because the pump's density still falls past the
# reference. Harmonic m folds into the band with the weight sinc^2(pi m d) of a rectangular
# overlap of share d, and both sidebands of every harmonic weigh 1/d - 1 together, so the
# weighted mean taken here is the level that folds in as d times itself.
proc noise::fold_level {frequency density fref share} {
    set last [expr {int([lindex $frequency end] / $fref)}]
    if {$last * $share < 1} {
        error "noise: the table ends at [lindex $frequency end] Hz, short of the overlap's first null at [format %.4g [expr {$fref / $share}]] Hz"
    }
    set pi [expr {acos(-1)}]
    set sum 0.0
    set weights 0.0
    for {set m 1} {$m <= $last} {incr m} {
        set angle [expr {$pi * $m * $share}]
        set weight [expr {(sin($angle) / $angle) ** 2}]
        set sum [expr {$sum + $weight * [noise::interpolate $frequency $density [expr {$m * $fref}]]}]
        set weights [expr {$weights + $weight}]
    }
    return [expr {$sum / $weights}]
}

# white level at the reference harmonics and the excess below the reference, which reaches
# vctrl as the overlap's share times itself
proc noise::split_overlap {frequency density fref share} {
    set white [noise::fold_level $frequency $density $fref $share]
    lassign [noise::excess $frequency $density $white $fref] kept excess
    if {[lindex $kept end] < $fref} {
        lappend kept $fref
        lappend excess [expr {max([noise::interpolate $frequency $density $fref] - $white, 1e-40)}]
    }
    return [list $white $kept $excess]
}

# log-log interpolation in a rising frequency table
proc noise::interpolate {frequency values at} {
    if {$at < [lindex $frequency 0] || $at > [lindex $frequency end]} {
        error "noise: $at Hz lies outside the table"
    }
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        if {[lindex $frequency $k] >= $at} {
            break
        }
    }
    set f0 [lindex $frequency $k-1]
    set f1 [lindex $frequency $k]
    set v0 [lindex $values $k-1]
    set v1 [lindex $values $k]
    set share [expr {log($at / $f0) / log($f1 / $f0)}]
    return [expr {exp(log($v0) + $share * (log($v1) - log($v0)))}]
}

# thermal noise current of the vco coil at the carrier, 4kT times the real part of its
# admittance between the tank nodes
proc noise::tank_loss {params} {
    set params [noise::settings $params]
    set carrier [format %.6e [noise::carrier $params]]
    set body "xl tp 0 ct 0 coil_vco\niac 0 tp dc 0 ac 1\n"
    append body ".control\nac lin 1 $carrier $carrier\nlet conductance = real(1 / v(tp))\nprint conductance\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck tank $body {spice/coils.spice}]]
    set conductance [bench::meas $log conductance]
    if {$conductance <= 0} {
        error "noise: the coil shows no loss at the carrier"
    }
    variable boltzmann
    return [expr {4 * $boltzmann * [noise::kelvin] * $conductance}]
}

# ilfd free-running at its code with the vco off, driving ilfd_buf, the three /8 stages and
# their loads
proc noise::divider_run {params} {
    set params [noise::settings $params]
    lassign [top::bits [dict get $params ilfd_code] 3] c0 c1 c2
    set body "vsup vdd 0 {vdd}\n"
    append body [top::controls [dict create standby 0 vco_en 0 inj_bias_en 1 cp_en 1 div_rst 0 c0 $c0 c1 $c1 c2 $c2]]
    append body [top::bias_line]
    append body "vtank vtank 0 0.8\nrtp vtank vco_p 1k\nrtn vtank vco_n 1k\n"
    append body "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj\n"
    append body "xilfd vdd 0 standby ibp_ilfd vinj c0 c1 c2 inj ilfd_p ilfd_n ilfd_ct ilfd_cs ilfd\n"
    append body "xl ilfd_p ilfd_n ilfd_ct 0 coil_ilfd\nxlb ilfd_cs 0 0 coil_lb\n"
    append body [noise::divider_chain]
    append body ".ic v(ilfd_p)=1.0 v(ilfd_n)=0.4\n"
    # every stage is steady after 3 ns, and fb_clk has made two edges of each sense by 17 ns
    append body ".options method=trap\n.tran 2p 18n 0 2p\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] divider.dat] v(ilfd_p) v(ilfd_n) v(ilfd_clk) v(div2) v(div4) v(fb_clk) "
    append body "v(xbuf.yp) v(xdiv1.x) v(xdiv2.x) v(xdiv3.x)\nrusage all\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck divider $body {spice/coils.spice}]]
    return [dict create data [measure::read_wrdata [file join [bench::dir] divider.dat]] cpu_s [bench::cpu $log]]
}

# ilfd_buf, the /8 and the loads of its output: the detector and the buffered count /2
proc noise::divider_chain {} {
    set body "xbuf vdd 0 standby ilfd_p ilfd_n ilfd_clk ilfd_buf\n"
    append body "xdiv1 vdd 0 div_rst ilfd_clk div2 tspc_div2\n"
    append body "xdiv2 vdd 0 div_rst div2 div4 tspc_div2\n"
    append body "xdiv3 vdd 0 div_rst div4 fb_clk tspc_div2\n"
    append body "vref ref 0 0\n"
    append body "xpfd vdd 0 cp_en ref fb_clk up upb dn dnb phase_ok pfd\n"
    append body "xbfb vdd 0 fb_clk fb_buf clk_buf\n"
    append body "xdivc vdd 0 div_rst fb_buf cnt_clk tspc_div2\n"
    return $body
}

# last crossing of a vector at a level in one direction and the slope there, in V/s
proc noise::edge {data vector level direction} {
    set times [dict get $data time]
    set values [dict get $data $vector]
    set edges [measure::crossings $times $values $level $direction]
    if {[llength $edges] < 2} {
        error "noise: $vector has fewer than two edges ($direction)"
    }
    set at [lindex $edges end]
    set span 2e-12
    set slope [expr {abs([noise::sample $data $vector [expr {$at + $span}]] \
        - [noise::sample $data $vector [expr {$at - $span}]]) / (2 * $span)}]
    if {$slope == 0} {
        error "noise: $vector has no slope at its edge"
    }
    return [list $at $slope]
}

# the slower of the two edges, because both pass the same switching point
proc noise::slowest_edge {data vector level} {
    set rise [noise::edge $data $vector $level rise]
    set fall [noise::edge $data $vector $level fall]
    if {[lindex $rise 1] <= [lindex $fall 1]} {
        return $rise
    }
    return $fall
}

# rms timing error of an edge from the noise at its switching point over its slope
proc noise::edge_jitter {variance slope} {
    if {$variance < 0 || $slope <= 0} {
        error "noise: edge jitter needs a variance of at least zero and a positive slope"
    }
    return [expr {sqrt($variance) / $slope}]
}

# Each stage is held at its switching point: its driving node is forced to the level that puts
# its output at mid-supply, with its other inputs at their values at the edge and its next stage
# as the load, and the noise at the output is integrated to 100 GHz. A stage that biases itself
# at its trip point through a feedback resistor is taken at its own operating point, and its
# edge where it passes that point.
proc noise::stage_jitter {data stages circuit controls} {
    set half [expr {[bench::env vdd] / 2}]
    set result [dict create]
    set cpu 0.0
    foreach {name output driver held instances} $stages {
        if {$driver ne ""} {
            set level $half
        } else {
            set values [lsort -real [dict get $data v($output)]]
            set level [expr {([lindex $values 0] + [lindex $values end]) / 2}]
        }
        set at [lindex [noise::slowest_edge $data v($output) $level] 0]

        set body "vsup vdd 0 {vdd}\n"
        append body [top::controls $controls]
        foreach line [split $circuit \n] {
            if {[lindex $line 0] in $instances} {
                append body $line\n
            }
        }
        foreach node $held {
            append body "vhold_$node $node 0 [noise::sample $data v($node) $at]\n"
        }
        if {$driver ne ""} {
            append body "vdrive $driver 0 dc [noise::sample $data v($driver) $at] ac 1\n"
            set input vdrive
            set search "dc vdrive 0 [bench::env vdd] 0.01\nmeas dc trip when v($output)=$half cross=1\nalter vdrive = \$&trip\n"
        } else {
            append body "vtest vtest 0 dc 0 ac 1\nrtest vtest $output 1g noisy=0\n"
            set input vtest
            set search ""
        }
        append body ".control\nset sqrnoise\n$search"
        append body "op\nlet switching_level = v($output)\nprint switching_level\n"
        append body "noise v($output) $input dec 10 1e3 1e11\nprint onoise_total\n"
        append body "rusage all\nquit\n.endc\n"
        set log [bench::ngspice [bench::deck edge_$name $body {}]]
        set slope [lindex [noise::slowest_edge $data v($output) [bench::meas $log switching_level]] 1]
        set variance [bench::meas $log onoise_total]
        dict set result $name [noise::edge_jitter $variance $slope]
        set cpu [expr {$cpu + [bench::cpu $log]}]
    }
    return [dict create stages $result cpu_s $cpu]
}

# The ilfd is left out of the stage decks, and the detector disabled, because neither a
# cross-coupled pair nor the detector's latch has an operating point that ngspice finds reliably.
proc noise::divider_jitter {run} {
    # stage: output, driving node, nodes held at their edge values, instances
    set stages {
        ilfd_buf_input  xbuf.yp  {}       {ilfd_p ilfd_n} {xbuf xdiv1 vref}
        ilfd_buf_output ilfd_clk xbuf.yp  {ilfd_p ilfd_n} {xbuf xdiv1 vref}
        tspc1           div2     xdiv1.x  {ilfd_clk}      {xdiv1 xdiv2 vref}
        tspc2           div4     xdiv2.x  {div2}          {xdiv2 xdiv3 vref}
        tspc3           fb_clk   xdiv3.x  {div4}          {xdiv3 xpfd xbfb xdivc vref}
    }
    return [noise::stage_jitter [dict get $run data] $stages [noise::divider_chain] \
        [dict create standby 0 cp_en 0 div_rst 0]]
}

# vco, its buffers, the cml divider and the four output drivers with their lane loads
proc noise::output_circuit {} {
    set body "xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2\n"
    foreach {name plus minus out} {xoip i_p i_n clk_i_p xoin i_n i_p clk_i_n xoqp q_p q_n clk_q_p xoqn q_n q_p clk_q_n} {
        append body "$name vdd 0 standby $plus $minus $out cml2cmos\n"
        append body "cl_$name $out 0 200f\n"
    }
    return $body
}

proc noise::output_run {params} {
    set params [noise::settings $params]
    set body [noise::vco_supply $params]
    append body [top::vco_cells]
    append body [noise::injection_load $params]
    append body [noise::output_circuit]
    append body ".ic v(vco_p)=0.9 v(vco_n)=0.7 v(ilfd_p)=1.0 v(ilfd_n)=0.4\n"
    append body ".options method=trap\n.tran 2p 15n 0 2p\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] output.dat] v(i_p) v(i_n) v(clk_i_p) v(xoip.ain) v(xoip.b) v(xoip.c)\n"
    append body "rusage all\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck output $body {spice/coils.spice}]]
    return [dict create data [measure::read_wrdata [file join [bench::dir] output.dat]] cpu_s [bench::cpu $log]]
}

# The cml divider's own jitter is not estimated, so the output path holds the driver alone.
proc noise::output_jitter {run} {
    set stages {
        driver_input  xoip.ain {}      {i_p i_n} {xoip cl_xoip}
        driver_second xoip.b   {}      {i_p i_n} {xoip cl_xoip}
        driver_third  xoip.c   xoip.b  {i_p i_n} {xoip cl_xoip}
        driver_output clk_i_p  xoip.c  {i_p i_n} {xoip cl_xoip}
    }
    return [noise::stage_jitter [dict get $run data] $stages [noise::output_circuit] [dict create standby 0]]
}

# rms sum of the stages an edge passes through on its way to the detector
proc noise::root_sum_square {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# single-sideband phase noise of the reference, dBc/Hz
proc noise::reference_table {} {
    variable reference_floor_dbc
    variable reference_close_dbc
    variable reference_close_hz
    set floor [expr {pow(10.0, $reference_floor_dbc / 10)}]
    set close [expr {pow(10.0, $reference_close_dbc / 10) - $floor}]
    set frequency {}
    set level {}
    for {set k 0} {$k <= 24} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 4.0)}]
        lappend frequency $f
        lappend level [expr {10 * log10($floor + $close * $reference_close_hz / $f)}]
    }
    return [list $frequency $level]
}

# json text of numbers, strings, lists and objects
proc noise::json_number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "noise: $value is not a finite number"
    }
    return [format %.8g $value]
}

proc noise::json_numbers {values} {
    return "\[[join [lmap value $values {noise::json_number $value}] {, }]\]"
}

proc noise::json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc noise::json_table {frequency values} {
    return "{\"f\": [noise::json_numbers $frequency], \"value\": [noise::json_numbers $values]}"
}

# the budget's input from the measured sources
proc noise::input_text {params pump isf frozen tank dividers outputs run} {
    variable integration_band
    variable skip_cycles
    set params [noise::settings $params]
    dict with params {}
    set carrier [noise::carrier $params]
    set share [expr {$pfd_reset * $fref}]
    if {$share <= 0 || $share >= 1} {
        error "noise: the reset overlap $pfd_reset s is no share of the reference period"
    }

    # the same gains as model::open_loop: the pump's slope gain and the vco gain on its curve
    set gain [expr {[info exists icp_slope] && $icp_slope ne "" ? $icp_slope : $icp}]
    set kv [expr {$kvco + 2 * $kvco2 * ($vpreset - $v0)}]
    set loop "\"kind\": \"pump\", \"icp\": [noise::json_number $gain], \"kvco\": [noise::json_number $kv]"
    append loop ", \"r\": [noise::json_number $r], \"rtg\": [noise::json_number $rtg]"
    append loop ", \"c1\": [noise::json_number $c1], \"c2\": [noise::json_number $c2]"
    append loop ", \"n\": [noise::json_number $n], \"fref\": [noise::json_number $fref]"
    append loop ", \"sampling_delay\": [noise::json_number [model::sampling_delay $params]]"

    set sources {}
    lassign [noise::reference_table] frequency level
    lappend sources "{\"name\": \"reference\", \"budget\": \"reference\", \"point\": \"reference\",\
        \"phase_dbc\": [noise::json_table $frequency $level]}"

    set frequency [dict get $pump frequency]
    foreach name {pump bias} text {
        "up and down both on, during the reset overlap"
        "bias leaf noise reaching vctrl through the pump during the reset overlap"
    } {
        lassign [noise::split_overlap $frequency [dict get $pump $name] $fref $share] white kept excess
        lappend sources "{\"name\": \"$name\", \"budget\": \"pump_detector\", \"point\": \"pump\",\
            \"overlap_share\": [noise::json_number $share], \"white_a2\": [noise::json_number $white],\
            \"excess_a2\": [noise::json_table $kept $excess],\
            \"note\": [noise::json_string "$text, share [format %.4f $share] of the reference period"],\
            \"white_note\": [noise::json_string "level at the reference harmonics, folded over them, weighted by the share"],\
            \"excess_note\": [noise::json_string "density less the white level below the reference, weighted by the share squared"]}"
    }
    lappend sources "{\"name\": \"filter\", \"budget\": \"filter_resistor\", \"point\": \"pump\",\
        \"current_a2\": [noise::json_table $frequency [dict get $pump filter]],\
        \"note\": [noise::json_string "res_high_po, TG and preset switch of the filter as a current into vctrl"]}"

    set phases {}
    set white {}
    set flicker {}
    foreach point [dict get $frozen points] {
        lassign $point phase frequency density
        lassign [noise::split_flicker $frequency $density $carrier] level kept excess
        lappend phases $phase
        lappend white $level
        lappend flicker [noise::json_table $kept $excess]
    }
    set vco "{\"name\": \"vco\", \"budget\": \"vco\", \"point\": \"vco\", \"tank_a2\": [noise::json_number $tank],"
    append vco " \"isf\": {\"crossings\": [noise::json_numbers [dict get $isf crossings]],"
    append vco " \"kick_time\": [noise::json_numbers [dict get $isf kick_time]],"
    append vco " \"kick_charge\": [noise::json_numbers [dict get $isf kick_charge]], \"skip_cycles\": $skip_cycles},"
    append vco " \"frozen\": {\"phase\": [noise::json_numbers $phases], \"white_a2\": [noise::json_numbers $white],"
    append vco " \"flicker\": \[[join $flicker {, }]\]},"
    append vco " \"note\": [noise::json_string "ISF from [llength [dict get $isf kick_time]] charge kicks, device noise at [llength $phases] frozen points, coil loss at the carrier"]}"
    lappend sources $vco

    set stages [dict get $dividers stages]
    lappend sources "{\"name\": \"dividers\", \"budget\": \"ilfd_tspc\", \"point\": \"divider\",\
        \"jitter_s\": [noise::json_number [noise::root_sum_square [dict values $stages]]],\
        \"note\": [noise::json_string "ilfd_buf and the three TSPCs at their switching points; the ILFD tracks its injection inside the loop bandwidth"]}"

    lappend sources "{\"name\": \"output\", \"budget\": \"output_path\", \"point\": \"output\",\
        \"jitter_s\": [noise::json_number [noise::root_sum_square [dict values [dict get $outputs stages]]]],\
        \"rate_hz\": [noise::json_number [expr {$carrier / 2}]],\
        \"note\": [noise::json_string "cml2cmos stages at their switching points into 200 fF; the cml divider is not estimated"]}"

    set text "{\n\"run\": [noise::json_string $run],\n\"loop\": {$loop},\n"
    append text "\"band\": [noise::json_numbers $integration_band],\n\"sources\": \[\n[join $sources ",\n"]\n\]\n}\n"
    return $text
}

# run the budget script on an input and read its figures
proc noise::run_budget {input} {
    variable root
    set script [file join $root model noise_budget.py]
    if {[catch {exec python3 $script $input 2>@1} output]} {
        error "noise: the budget script failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "noise: the budget script printed $name = $value"
            }
            dict set figures $name $value
        }
    }
    if {![dict exists $figures jitter_ps]} {
        error "noise: the budget script printed no jitter_ps"
    }
    return [list $figures $output]
}

# integrated jitter of the loop at the running corner, from the decks of every source
proc noise::budget {params} {
    set params [noise::settings $params]
    set pump [noise::pump_noise $params]
    set isf [noise::isf_run $params]
    variable frozen_points
    set frozen [noise::frozen_noise $params [noise::cycle_points $isf $frozen_points]]
    set tank [noise::tank_loss $params]
    set divider [noise::divider_run $params]
    set dividers [noise::divider_jitter $divider]
    set driver [noise::output_run $params]
    set outputs [noise::output_jitter $driver]

    set run "noise decks at [bench::env corner], schematic, band [dict get $params band], vctrl [format %.3f [dict get $params vctrl]] V"
    set input [file join [bench::dir] noise_input.json]
    set out [open $input w]
    puts -nonewline $out [noise::input_text $params $pump $isf $frozen $tank $dividers $outputs $run]
    close $out
    lassign [noise::run_budget $input] figures output
    set text [open [file join [bench::dir] noise_budget.txt] w]
    puts $text $output
    close $text

    set result [dict create jitter_ps [dict get $figures jitter_ps]]
    foreach {name value} $figures {
        if {[string match *_fs $name]} {
            dict set result $name $value
        }
    }
    dict set result table [file join [bench::dir] phase_noise.csv]
    dict set result report $output
    set stages [dict merge [dict get $dividers stages] [dict get $outputs stages]]
    dict set result stages_fs [concat {*}[lmap {stage value} $stages {list $stage [expr {$value * 1e15}]}]]
    set cpu 0.0
    foreach part [list $pump $isf $frozen $divider $dividers $driver $outputs] {
        set cpu [expr {$cpu + [dict get $part cpu_s]}]
    }
    dict set result cpu_s $cpu
    return $result
}
