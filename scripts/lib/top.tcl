# whole-IP decks: preset search, the transistor loop, the ten-cycle and standby runs
package provide shelq::top 1.0
package require shelq::bench
package require shelq::measure

namespace eval top {
    variable fref 150e6
    variable fvco 4.8e9
    variable bands 16
    variable codes 8
    # One step for every deck with the vco running, so the preset and the loop see the same
    # oscillator. 8 ps is 26 steps a vco cycle, half the usual 50, because the whole loop must
    # finish within 30 minutes; the vco bank itself is measured at 4 ps by bench vco_bank.
    variable step 8e-12
    # settling time after the first reference edge, from the model's response to the 1 ns step
    variable settle 0.75e-6
}

# bits of a code as a list, least significant first
proc top::bits {value width} {
    set out {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend out [expr {($value >> $bit) & 1}]
    }
    return $out
}

# dc lines for the control inputs, each through 1 kOhm like a logic output
proc top::controls {settings} {
    set text ""
    dict for {name value} $settings {
        append text "vc_$name c_$name 0 [expr {$value ? "{vdd}" : 0}]\n"
        append text "rc_$name c_$name $name 1k\n"
    }
    return $text
}

# supply, reference at fref through 50 Ohm with 50 ps edges, delayed by refdelay
proc top::sources {refdelay {fref {}}} {
    if {$fref eq ""} {
        set fref $::top::fref
    }
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - 50e-12}]
    set text "vsup vdd 0 {vdd}\n"
    append text "vref ref_src 0 pulse(0 {vdd} $refdelay 50p 50p $high $period)\n"
    append text "rref ref_src ref_clk 50\n"
    return $text
}

# vco with its buffers and bias at one band and vctrl; returns the frequency in Hz
proc top::vco_frequency {tag band vctrl} {
    lassign [top::bits $band 4] b0 b1 b2 b3
    set body [top::sources 1e-6]
    append body [top::controls [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 0 \
        b0 $b0 b1 $b1 b2 $b2 b3 $b3]]
    append body "vctl vctrl 0 $vctrl\n"
    append body "xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
    append body "xvco vdd 0 vco_en ibp_vco vctrl b0 b1 b2 b3 vco_p vco_n vco_ct vco\n"
    append body "xl vco_p vco_n vco_ct 0 coil_vco\n"
    append body "xbufd vdd 0 vco_en ibn_bufd vco_p vco_n div_p div_n vco_buf_div\n"
    append body "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj\n"
    append body "cdiv_p div_p 0 30f\ncdiv_n div_n 0 30f\ncinj inj 0 40f\n"
    append body ".ic v(vco_p)=0.9 v(vco_n)=0.7\n"
    append body ".options method=trap\n.tran $::top::step 4n 0 $::top::step\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] $tag.dat] v(vco_p) v(vco_n)\nquit\n.endc\n"
    bench::ngspice [bench::deck $tag $body {spice/coils.spice}]
    set data [measure::read_wrdata [file join [bench::dir] $tag.dat]]
    set times [dict get $data time]
    set diff [lmap p [dict get $data v(vco_p)] n [dict get $data v(vco_n)] {expr {$p - $n}}]
    set edges [measure::crossings $times $diff 0 rise]
    set late [lmap t $edges {if {$t < 2e-9} continue; set t}]
    return [measure::frequency $late]
}

# band whose frequency at mid window is nearest the target, by bisection on the binary bank
proc top::choose_band {target} {
    set low 0
    set high [expr {$::top::bands - 1}]
    set tried {}
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        set f [top::vco_frequency band$mid $mid 0.85]
        dict set tried $mid $f
        # a set bit adds capacitance, so frequency falls as the band code rises
        if {$f > $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    foreach band [list $low $high] {
        if {![dict exists $tried $band]} {
            dict set tried $band [top::vco_frequency band$band $band 0.85]
        }
    }
    set best $low
    if {abs([dict get $tried $high] - $target) < abs([dict get $tried $low] - $target)} {
        set best $high
    }
    return [list $best $tried]
}

# vctrl that puts the chosen band on the target, from two points
proc top::solve_vctrl {band target} {
    set v1 0.65
    set v2 1.05
    set f1 [top::vco_frequency vsolve1 $band $v1]
    set f2 [top::vco_frequency vsolve2 $band $v2]
    if {$f1 == $f2} {
        error "top: band $band does not tune"
    }
    set vctrl [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
    return [list $vctrl [expr {($f2 - $f1) / ($v2 - $v1)}]]
}

# ilfd free-running with the vco off and its injection buffer biased; returns Hz
proc top::ilfd_frequency {tag code} {
    lassign [top::bits $code 3] c0 c1 c2
    set body [top::sources 1e-6]
    append body [top::controls [dict create standby 0 vco_en 0 inj_bias_en 1 cp_en 0 \
        c0 $c0 c1 $c1 c2 $c2]]
    append body "xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
    append body "vtank vtank 0 0.8\nrtp vtank vco_p 1k\nrtn vtank vco_n 1k\n"
    append body "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj\n"
    append body "xilfd vdd 0 standby ibp_ilfd vinj c0 c1 c2 inj ilfd_p ilfd_n ilfd_ct ilfd_cs ilfd\n"
    append body "xl ilfd_p ilfd_n ilfd_ct 0 coil_ilfd\nxlb ilfd_cs 0 0 coil_lb\n"
    append body "xbuf vdd 0 standby ilfd_p ilfd_n ilfd_clk ilfd_buf\n"
    append body "xdiv vdd 0 standby ilfd_clk div2 tspc_div2\n"
    append body ".ic v(ilfd_p)=1.0 v(ilfd_n)=0.4\n"
    append body ".tran 5p 30n 0 5p\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] $tag.dat] v(ilfd_p) v(ilfd_n)\nquit\n.endc\n"
    bench::ngspice [bench::deck $tag $body {spice/coils.spice}]
    set data [measure::read_wrdata [file join [bench::dir] $tag.dat]]
    set times [dict get $data time]
    set diff [lmap p [dict get $data v(ilfd_p)] n [dict get $data v(ilfd_n)] {expr {$p - $n}}]
    set edges [measure::crossings $times $diff 0 rise]
    set late [lmap t $edges {if {$t < 15e-9} continue; set t}]
    return [measure::frequency $late]
}

# ilfd code nearest the target, by bisection; a set bit adds capacitance
proc top::choose_code {target} {
    set low 0
    set high [expr {$::top::codes - 1}]
    set tried {}
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        set f [top::ilfd_frequency code$mid $mid]
        dict set tried $mid $f
        if {$f > $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    foreach code [list $low $high] {
        if {![dict exists $tried $code]} {
            dict set tried $code [top::ilfd_frequency code$code $code]
        }
    }
    set best $low
    if {abs([dict get $tried $high] - $target) < abs([dict get $tried $low] - $target)} {
        set best $high
    }
    return [list $best $tried]
}

# the whole transistor deck from preset codes and vctrl; the pump is on from the start, with no
# edge to answer until the first reference edge, and the dividers are released at release
proc top::loop_deck {tag preset release refdelay stop {vectors {v(ref_clk) v(fb_clk) v(vctrl) i(vsup)}}} {
    lassign [top::bits [dict get $preset band] 4] b0 b1 b2 b3
    lassign [top::bits [dict get $preset code] 3] c0 c1 c2
    set body [top::sources $refdelay]
    append body [top::controls [dict create standby 0 tg_en 1 preset_en 0 vco_en 1 cp_en 1 \
        inj_bias_en 1 rst 0 b0 $b0 b1 $b1 b2 $b2 b3 $b3 c0 $c0 c1 $c1 c2 $c2 icp0 1 icp1 0]]
    append body "vdivrst c_div_rst 0 pwl(0 {vdd} $release {vdd} [expr {$release + 50e-12}] 0)\n"
    append body "rdivrst c_div_rst div_rst 1k\n"
    append body "xtop vdd 0 ref_clk rst clk_i_p clk_q_p clk_i_n clk_q_n b0 b1 b2 b3 c0 c1 c2 icp0 icp1\n"
    append body "+ standby tg_en preset_en cp_en div_rst vco_en inj_bias_en clk fb_clk cnt_clk phase_ok vctrl shelq_top\n"
    append body ".ic v(vctrl)=[dict get $preset vctrl] v(xtop.xpll.vco_p)=0.9 v(xtop.xpll.vco_n)=0.7\n"
    append body ".ic v(xtop.xpll.ilfd_p)=1.0 v(xtop.xpll.ilfd_n)=0.4\n"
    append body ".options method=trap\n"
    append body ".tran $::top::step $stop 0 $::top::step\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] $tag.dat] $vectors\n"
    append body "rusage all\nquit\n.endc\n"
    return [bench::deck $tag $body]
}

# codes and vctrl as calibration would leave them at this corner
proc top::preset {} {
    lassign [top::choose_code [expr {$::top::fvco / 4}]] code codes
    lassign [top::choose_band $::top::fvco] band bands
    lassign [top::solve_vctrl $band $::top::fvco] vctrl kvco
    return [dict create band $band code $code vctrl $vctrl kvco $kvco codes $codes bands $bands]
}

# first feedback edge after the dividers are released, from a short run of the loop deck
proc top::first_feedback {preset release} {
    set period [expr {1.0 / $::top::fref}]
    set stop [expr {$release + 3e-9}]
    bench::ngspice [top::loop_deck loop_probe $preset $release [expr {$release + 0.5 * $period}] $stop {v(fb_clk)}]
    set data [measure::read_wrdata [file join [bench::dir] loop_probe.dat]]
    set edges [lmap t [top::edges $data v(fb_clk)] {if {$t < $release} continue; set t}]
    if {![llength $edges]} {
        error "top: no feedback edge after the dividers were released"
    }
    return [lindex $edges 0]
}

# reference delay that puts the first reference edge lag seconds ahead of the first feedback
# edge; a reference edge before the release is answered by that first feedback edge
proc top::reference_delay {first lag} {
    # the pulse crosses mid-supply half an edge after its delay
    set delay [expr {$first - $lag - 25e-12}]
    if {$delay <= 0} {
        error "top: the first feedback edge comes too early for a reference edge $lag s ahead of it"
    }
    return $delay
}

# rising edges of a written vector at mid-supply
proc top::edges {data vector} {
    return [measure::crossings [dict get $data time] [dict get $data $vector] [expr {[bench::env vdd] / 2}] rise]
}

# pump current with the bias leaf at one vctrl, as the mean of up and down, in A
proc top::pump_current {vctrl} {
    set currents {}
    foreach {tag up dn} {up 1 0 down 0 1} {
        set body "vsup vdd 0 {vdd}\n"
        append body [top::controls [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 1 \
            icp0 1 icp1 0 up $up upb [expr {!$up}] dn $dn dnb [expr {!$dn}]]]
        append body "xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
        append body "xcp vdd 0 cp_en icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
        append body "vctl vctrl 0 $vctrl\n"
        append body ".op\n.control\nrun\nprint i(vctl)\nquit\n.endc\n"
        set log [bench::ngspice [bench::deck pump_$tag $body {}]]
        if {![regexp {i\(vctl\) = ([-+0-9.eE]+)} $log -> current]} {
            error "top: no pump current in pump_$tag"
        }
        lappend currents [expr {abs($current)}]
    }
    return [expr {([lindex $currents 0] + [lindex $currents 1]) / 2}]
}

# loop filter as the loop sees it (lpf, pump output and vco varactors on vctrl), from the
# admittance at vctrl: at 10 kHz the total capacitance, at 3 MHz the series R and C1 against C2
proc top::filter_fit {band vctrl} {
    lassign [top::bits $band 4] b0 b1 b2 b3
    set body "vsup vdd 0 {vdd}\n"
    append body [top::controls [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 1 tg_en 1 preset_en 0 \
        icp0 1 icp1 0 up 0 upb 1 dn 0 dnb 1 b0 $b0 b1 $b1 b2 $b2 b3 $b3]]
    append body "xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
    append body "xcp vdd 0 cp_en icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
    append body "xlpf vdd 0 tg_en preset_en vpreset vctrl lpf\n"
    append body "xvco vdd 0 vco_en ibp_vco vctrl b0 b1 b2 b3 vco_p vco_n vco_ct vco\n"
    append body "xl vco_p vco_n vco_ct 0 coil_vco\n"
    append body "vhold hold 0 $vctrl\nrhold hold vctrl 1g\n"
    append body "iac 0 vctrl dc 0 ac 1\n"
    append body ".control\nac lin 1 10k 10k\nlet zlow_im = imag(v(vctrl))\nprint zlow_im\n"
    append body "ac lin 1 3meg 3meg\nlet ymid_re = real(1/v(vctrl))\nlet ymid_im = imag(1/v(vctrl))\n"
    append body "print ymid_re ymid_im\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck filter $body {spice/coils.spice}]]
    foreach name {zlow_im ymid_re ymid_im} {
        set $name [bench::meas $log $name]
    }
    set pi [expr {acos(-1.0)}]
    set total [expr {-1.0 / (2 * $pi * 1e4 * $zlow_im)}]

    # Y = jwC2 + 1/(R + 1/(jwC1)) with C1 + C2 = total, solved by fixed-point steps
    set w [expr {2 * $pi * 3e6}]
    set c2 0.0
    for {set k 0} {$k < 50} {incr k} {
        set c1 [expr {$total - $c2}]
        set xc [expr {1.0 / ($w * $c1)}]
        set root [expr {1.0 / $ymid_re / $ymid_re - 4 * $xc * $xc}]
        if {$root < 0} {
            error "top: filter admittance at 3 MHz fits no series R and C1"
        }
        set r [expr {(1.0 / $ymid_re + sqrt($root)) / 2}]
        set c2 [expr {($ymid_im - $xc / ($r * $r + $xc * $xc)) / $w}]
    }
    return [dict create r $r c1 [expr {$total - $c2}] c2 $c2]
}
