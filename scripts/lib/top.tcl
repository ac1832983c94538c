package provide shelq::top 1.0
package require shelq::bench
package require shelq::measure

namespace eval top {
    variable fref 150e6
    variable fvco 4.8e9
    variable bands 16
    variable codes 8
    variable vmid 0.85
    # 50 steps a vco cycle in every deck that runs the oscillator
    variable step [expr {1.0 / (4.8e9 * 50)}]
    variable settling_step 50e-12
    # 250 reference cycles: the ss run meets its settling test at cycle 214
    variable settling_span [expr {250 / $fref}]
    variable settled_span 80
    variable release 12e-9
    variable code_default 4
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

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

# supply, and the reference through 50 Ohm with 50 ps edges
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

proc top::code_controls {band code icp} {
    lassign [top::bits $band 4] b0 b1 b2 b3
    lassign [top::bits $code 3] c0 c1 c2
    lassign [top::bits $icp 2] icp0 icp1
    return [dict create b0 $b0 b1 $b1 b2 $b2 b3 $b3 c0 $c0 c1 $c1 c2 $c2 icp0 $icp0 icp1 $icp1]
}

proc top::bias_line {} {
    return "xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
}

# pump table

# the logic's pump code for a band, read from the same line of the logic's table
proc top::pump_code {band {path {}}} {
    if {$path eq ""} {
        set path [file join $::top::root rtl shelq_pump_table.svh]
    }
    if {![file isfile $path]} {
        error "top: no pump table $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp {PUMP_TABLE_DEFAULT\s*=\s*32'h([0-9a-fA-F_]+)\s*;} $text -> hex]} {
        error "top: no PUMP_TABLE_DEFAULT line in $path"
    }
    set hex [string map {_ ""} $hex]
    if {[string length $hex] != 8} {
        error "top: PUMP_TABLE_DEFAULT in $path is not 32 bits"
    }
    if {![string is integer -strict $band] || $band < 0 || $band >= $::top::bands} {
        error "top: band must be 0 to [expr {$::top::bands - 1}], not \"$band\""
    }
    scan $hex %x table
    return [expr {($table >> (2 * $band)) & 3}]
}

# oscillator

# the vco on its coil with both buffers
proc top::vco_cells {} {
    set text "xvco vdd 0 vco_en ibp_vco vctrl b0 b1 b2 b3 vco_p vco_n vco_ct vco\n"
    append text "xl vco_p vco_n vco_ct 0 coil_vco\n"
    append text "xbufd vdd 0 vco_en ibn_bufd vco_p vco_n div_p div_n vco_buf_div\n"
    append text "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj\n"
    return $text
}

# next stages of the vco buffers: the cml /2, and the ilfd at the code with its buffer
proc top::vco_loads {} {
    set text "xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2\n"
    append text "xilfd vdd 0 standby ibp_ilfd vinj c0 c1 c2 inj ilfd_p ilfd_n ilfd_ct ilfd_cs ilfd\n"
    append text "xli ilfd_p ilfd_n ilfd_ct 0 coil_ilfd\nxlb ilfd_cs 0 0 coil_lb\n"
    append text "xibuf vdd 0 standby ilfd_p ilfd_n ilfd_clk ilfd_buf\n"
    return $text
}

# vco at a band with its bias and the ilfd code's bits, vctrl from the given source value
proc top::vco_circuit {band code vctrl} {
    set body [top::sources 1e-6]
    append body [top::controls [dict merge [dict create standby 0 vco_en 1 inj_bias_en 1 cp_en 0] \
        [top::code_controls $band $code 0]]]
    append body "vctl vctrl 0 $vctrl\n"
    append body [top::bias_line]
    append body [top::vco_cells]
    return $body
}

# the same with its buffers loaded
proc top::loaded_vco {band code vctrl} {
    top::require_cells {cml_div2 ilfd ilfd_buf}
    set body [top::vco_circuit $band $code $vctrl]
    append body [top::vco_loads]
    append body ".ic v(vco_p)=0.9 v(vco_n)=0.7 v(ilfd_p)=1.0 v(ilfd_n)=0.4\n"
    return $body
}

# frequency of the loaded vco at one band and vctrl
proc top::vco_frequency {tag band vctrl {code {}}} {
    if {$code eq ""} {
        set code $::top::code_default
    }
    set body [top::loaded_vco $band $code $vctrl]
    append body ".options method=trap\n.tran $::top::step 6n 0 $::top::step\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] $tag.dat] v(vco_p) v(vco_n)\nquit\n.endc\n"
    bench::ngspice [bench::deck $tag $body {spice/coils.spice}]
    set data [measure::read_wrdata [file join [bench::dir] $tag.dat]]
    set edges [top::differential_edges $data v(vco_p) v(vco_n)]
    return [measure::frequency [lmap t $edges {if {$t < 3e-9} continue; set t}]]
}

proc top::require_cells {cells} {
    set in [open [bench::env netlist]]
    set text [read $in]
    close $in
    foreach cell $cells {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} {
            error "top: the bench's netlist has no cell $cell, which this deck needs"
        }
    }
}

proc top::differential_edges {data positive negative} {
    set diff [lmap p [dict get $data $positive] n [dict get $data $negative] {expr {$p - $n}}]
    return [measure::crossings [dict get $data time] $diff 0 rise]
}

# band choice as the logic makes it

# The bank must bracket the target between its ends, otherwise band_fail; the band nearest the
# target wins. Frequencies fall as the band code rises, because a set bit adds capacitance.
proc top::band_choice {tried target} {
    set last [expr {$::top::bands - 1}]
    foreach end [list 0 $last] {
        if {![dict exists $tried $end]} {
            error "top: band $end was not measured"
        }
    }
    set high [measure::number [dict get $tried 0] "band 0 frequency"]
    set low [measure::number [dict get $tried $last] "band $last frequency"]
    if {$high < $target || $low > $target} {
        error "top: band_fail, the bands span [format %.4g $low] to [format %.4g $high] Hz and do not bracket [format %.4g $target] Hz"
    }
    set best {}
    dict for {band f} $tried {
        set f [measure::number $f "band $band frequency"]
        if {$best eq "" || abs($f - $target) < abs([dict get $tried $best] - $target)} {
            set best $band
        }
    }
    return $best
}

# level that the preset leaves on vctrl at this corner, once a run
proc top::preset_level {} {
    if {![info exists ::top::vpreset]} {
        package require shelq::fit
        set ::top::vpreset [fit::preset_voltage]
    }
    return $::top::vpreset
}

# The two ends, then bisection to the bracketing pair; the nearest of all measured bands wins.
# Every band is measured at the preset, where the logic's band search runs.
proc top::choose_band {target {code {}}} {
    set low 0
    set high [expr {$::top::bands - 1}]
    set level [top::preset_level]
    set tried [dict create]
    foreach band [list $low $high] {
        dict set tried $band [top::vco_frequency band$band $band $level $code]
    }
    top::band_choice $tried $target
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        set f [top::vco_frequency band$mid $mid $level $code]
        dict set tried $mid $f
        if {$f > $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [list [top::band_choice $tried $target] $tried]
}

# vctrl that puts the band on the target, from two points
proc top::solve_vctrl {band target {code {}}} {
    set v1 0.65
    set v2 1.05
    set f1 [top::vco_frequency vsolve1 $band $v1 $code]
    set f2 [top::vco_frequency vsolve2 $band $v2 $code]
    if {$f1 == $f2} {
        error "top: band $band does not tune"
    }
    set vctrl [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
    return [list $vctrl [expr {($f2 - $f1) / ($v2 - $v1)}]]
}

# quadratic through three points of the band, about vmid
proc top::vco_fit {band code} {
    set v0 $::top::vmid
    set points {}
    foreach v [list [expr {$v0 - 0.2}] $v0 [expr {$v0 + 0.2}]] {
        lappend points $v [top::vco_frequency vfit[string map {. _} [format %.2f $v]] $band $v $code]
    }
    lassign $points va fa vb fb vc fc
    set h 0.2
    set kvco [expr {($fc - $fa) / (2 * $h)}]
    set kvco2 [expr {($fa - 2 * $fb + $fc) / (2 * $h * $h)}]
    return [dict create f0 $fb v0 $v0 kvco $kvco kvco2 $kvco2]
}

# vctrl where the fitted quadratic meets the target, on the branch nearest v0
proc top::fit_vctrl {fit target} {
    dict with fit {}
    if {$kvco <= 0} {
        error "top: vco gain [format %.4g $kvco] Hz/V is not positive"
    }
    set df [expr {$target - $f0}]
    if {abs($kvco2) < 1e-3 * abs($kvco)} {
        return [expr {$v0 + $df / $kvco}]
    }
    set root [expr {$kvco * $kvco + 4 * $kvco2 * $df}]
    if {$root < 0} {
        error "top: the fitted band never reaches [format %.4g $target] Hz"
    }
    return [expr {$v0 + 2 * $df / ($kvco + sqrt($root))}]
}

# codes and vctrl as calibration leaves them at this corner

proc top::preset {} {
    package require shelq::ilfd
    set calibration [ilfd::calibrate $::top::fref]
    set code [dict get $calibration code]
    lassign [top::choose_band $::top::fvco $code] band bands
    set fit [top::vco_fit $band $code]
    return [dict merge $fit [dict create band $band code $code icp_code [top::pump_code $band] \
        vctrl [top::fit_vctrl $fit $::top::fvco] bands $bands \
        ilfd_free_hz [dict get $calibration free_hz] ilfd_offset_pct [dict get $calibration offset_pct]]]
}

# ILFD code and band as calibration leaves them, and the band's curve about vmid from one
# three-level sweep, which places the first whole-deck run
proc top::sweep_preset {} {
    package require shelq::ilfd
    package require shelq::fit
    set calibration [ilfd::calibrate $::top::fref]
    set code [dict get $calibration code]
    lassign [top::choose_band $::top::fvco $code] band bands
    set curve [fit::band_curve $band $::fit::band_points $code]
    return [dict create band $band code $code icp_code [top::pump_code $band] curve $curve bands $bands \
        ilfd_free_hz [dict get $calibration free_hz] ilfd_offset_pct [dict get $calibration offset_pct]]
}

# the whole transistor deck

# supply, reference and the logic's outputs at the preset codes, with div_rst released at release
proc top::loop_sources {preset release refdelay} {
    set body [top::sources $refdelay]
    append body [top::controls [dict merge [dict create standby 0 tg_en 1 preset_en 0 vco_en 1 cp_en 1 \
        inj_bias_en 1 rst 0] [top::code_controls [dict get $preset band] [dict get $preset code] \
        [dict get $preset icp_code]]]]
    append body "vdivrst c_div_rst 0 pwl(0 {vdd} $release {vdd} [expr {$release + 50e-12}] 0)\n"
    append body "rdivrst c_div_rst div_rst 1k\n"
    return $body
}

# The pump is on from the start with no edge to answer before the first reference edge, and
# the feedback dividers are released at release. With hold, vctrl is held by a source. C1
# starts at vcap when the preset gives one, and on vctrl otherwise.
proc top::loop_deck {tag preset release refdelay stop {vectors {v(ref_clk) v(fb_clk) v(vctrl) i(vsup)}} {hold {}}} {
    set body [top::loop_sources $preset $release $refdelay]
    append body "xtop vdd 0 ref_clk rst clk_i_p clk_q_p clk_i_n clk_q_n b0 b1 b2 b3 c0 c1 c2 icp0 icp1\n"
    append body "+ standby tg_en preset_en cp_en div_rst vco_en inj_bias_en clk fb_clk cnt_clk phase_ok vctrl shelq_top\n"
    if {$hold ne ""} {
        append body "vhold vctrl 0 $hold\n"
    } else {
        append body ".ic v(vctrl)=[dict get $preset vctrl]\n"
        if {[dict exists $preset vcap]} {
            append body ".ic v(xtop.xpll.xlpf.nc)=[dict get $preset vcap]\n"
        }
    }
    append body ".ic v(xtop.xpll.vco_p)=0.9 v(xtop.xpll.vco_n)=0.7\n"
    append body ".ic v(xtop.xpll.ilfd_p)=1.0 v(xtop.xpll.ilfd_n)=0.4\n"
    append body ".options method=trap\n"
    append body ".tran $::top::step $stop 0 $::top::step\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] $tag.dat] $vectors\n"
    append body "rusage all\nquit\n.endc\n"
    return [bench::deck $tag $body]
}

# the whole deck from its start to the first feedback edge, vctrl on C2 and C1 as the preset
# sets them, with the state over the last span before the release
proc top::loop_frequency {tag preset {release {}} {span 4e-9}} {
    if {$release eq ""} {
        set release $::top::release
    }
    set stop [expr {$release + 4e-9}]
    set vectors {v(fb_clk) v(vctrl) v(xtop.xpll.xlpf.nc) v(xtop.xpll.vco_p) v(xtop.xpll.vco_n)}
    set log [bench::ngspice [top::loop_deck $tag $preset $release 1e-6 $stop $vectors]]
    set data [measure::read_wrdata [file join [bench::dir] $tag.dat]]
    set fb [lmap t [top::edges $data v(fb_clk)] {if {$t < $release} continue; set t}]
    if {![llength $fb]} {
        error "top: no feedback edge after the dividers were released in $tag"
    }
    set state [top::start_state $data [expr {$release - $span}] $release]
    return [dict merge $state [dict create first [lindex $fb 0] cpu_s [bench::cpu $log]]]
}

# VCO frequency between from and to, and the means of vctrl and of C1 over the whole VCO
# cycles there; imbalance_v is vctrl less C1, which R draws to zero
proc top::start_state {data from to} {
    set vco [top::differential_edges $data v(xtop.xpll.vco_p) v(xtop.xpll.vco_n)]
    set inside [lmap t $vco {if {$t < $from || $t > $to} continue; set t}]
    if {[llength $inside] < 3} {
        error "top: [llength $inside] vco edges between $from and $to s"
    }
    set times [dict get $data time]
    set vctrl [top::cycle_mean $times [dict get $data v(vctrl)] $inside]
    set vcap [top::cycle_mean $times [dict get $data v(xtop.xpll.xlpf.nc)] $inside]
    return [dict create f [measure::frequency $inside] vctrl_v $vctrl vcap_v $vcap \
        imbalance_v [expr {$vctrl - $vcap}] center_s [expr {([lindex $inside 0] + [lindex $inside end]) / 2}]]
}

# mean of a record from the first to the last of the given edges, so that a ripple at their
# rate averages out
proc top::cycle_mean {times values edges} {
    set edges [measure::increasing $edges edges]
    set from [lindex $edges 0]
    set to [lindex $edges end]
    return [expr {[top::integral $times $values $from $to] / ($to - $from)}]
}

# The VCO's varactors take a charge from vctrl as the tank starts, which lifts vctrl above C1,
# and R then shares it with C1 at the time constant tau of R, C1 and C2 in series. A start with C2
# lower than C1 by this offset leaves them level at the time of an imbalance seen in a start
# from a level filter.
proc top::start_offset {time imbalance tau} {
    foreach name {time imbalance tau} {
        set $name [measure::number [set $name] $name]
    }
    if {$time < 0 || $tau <= 0} {
        error "top: the start-up offset needs a time after the start and a positive time constant"
    }
    return [expr {$imbalance * exp($time / $tau)}]
}

# vctrl that puts the free whole deck on the target, C2 lowered by the start-up offset so that
# vctrl stays on C1. One probe from the curve's vctrl gives the offset and a frequency, and the
# curve's gain steps from there. The probe's first feedback edge places the reference of the
# first ten-cycle run, which then checks the start itself.
proc top::solve_loop_vctrl {preset curve {release {}}} {
    package require shelq::fit
    set target $::top::fvco
    set guess [fit::solve_curve $curve $target]
    set filter [fit::filter [dict get $preset band] $guess [dict get $preset icp_code]]
    dict with filter {
        set tau [expr {$r * $c1 * $c2 / ($c1 + $c2)}]
    }
    set probe [top::loop_frequency probe [dict merge $preset [dict create vctrl $guess vcap $guess]] $release]
    set offset [top::start_offset [dict get $probe center_s] [dict get $probe imbalance_v] $tau]
    set v [dict get $probe vctrl_v]
    set next [expr {$v + ($target - [dict get $probe f]) / [fit::curve_gain $curve $v]}]
    return [dict create vctrl [expr {$next - $offset}] vcap $next offset_v $offset first [dict get $probe first] \
        points [list $v [dict get $probe f]] cpu_s [dict get $probe cpu_s]]
}

# next vcap by a secant through the solve points {v f ...}, the last two
proc top::secant_vctrl {points target} {
    set points [measure::numbers $points "solve points"]
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "top: a secant needs two {v f} points"
    }
    lassign [lrange $points end-3 end] va fa vb fb
    if {$fa == $fb || $va == $vb} {
        error "top: the solve points do not tune ($va V, $vb V)"
    }
    return [expr {$vb + ($target - $fb) * ($vb - $va) / ($fb - $fa)}]
}

# the start with the largest figure, from {start value ...}
proc top::worst_start {figures} {
    if {[catch {dict size $figures}] || ![dict size $figures]} {
        error "top: no figures to compare: \"$figures\""
    }
    set values [dict values $figures]
    dict for {start value} $figures {
        measure::number $value "figure of the $start start"
    }
    lassign [measure::worst $values max] value index
    return [dict create start [lindex [dict keys $figures] $index] value $value]
}

# first feedback edge after the release, from a short run of the loop deck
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

# reference delay that puts the first reference edge lag seconds ahead of the first feedback edge
proc top::reference_delay {first lag} {
    # the pulse crosses mid-supply half an edge after its delay
    set delay [expr {$first - $lag - 25e-12}]
    if {$delay <= 0} {
        error "top: the first feedback edge comes too early for a reference edge $lag s ahead of it"
    }
    return $delay
}

proc top::edges {data vector} {
    return [measure::crossings [dict get $data time] [dict get $data $vector] [expr {[bench::env vdd] / 2}] rise]
}

# cycle counts

# Fast edges counted in each feedback cycle. Each window starts at a feedback edge moved by
# the same amount for every edge, so that it falls midway between fast edges. A feedback edge
# that sits on a fast edge would otherwise move one count between neighbouring windows.
proc top::cycle_counts {fast feedback} {
    set fast [measure::increasing $fast "fast edges"]
    set feedback [measure::increasing $feedback "feedback edges"]
    set period [expr {([lindex $fast end] - [lindex $fast 0]) / ([llength $fast] - 1)}]
    set pi [expr {acos(-1.0)}]
    set sx 0.0
    set sy 0.0
    set used 0
    foreach edge $feedback {
        if {$edge <= [lindex $fast 0] || $edge >= [lindex $fast end]} continue
        set angle [expr {2 * $pi * fmod($edge - [lindex $fast 0], $period) / $period}]
        set sx [expr {$sx + cos($angle)}]
        set sy [expr {$sy + sin($angle)}]
        incr used
    }
    if {$used < 2} {
        error "measure: only $used feedback edges lie inside the fast edges"
    }
    set phase [expr {atan2($sy, $sx) / (2 * $pi) * $period}]
    set shift [expr {$period / 2 - $phase}]
    set counts {}
    foreach start [lrange $feedback 0 end-1] end [lrange $feedback 1 end] {
        set from [expr {$start + $shift}]
        set to [expr {$end + $shift}]
        if {$from < [lindex $fast 0] || $to > [lindex $fast end]} continue
        set count 0
        foreach t $fast {
            if {$t >= $from && $t < $to} {
                incr count
            }
        }
        lappend counts $count
    }
    if {![llength $counts]} {
        error "measure: no whole feedback cycle inside the fast edges"
    }
    return $counts
}

proc top::count_error {counts expected} {
    set worst 0
    foreach count $counts {
        set worst [expr {max($worst, abs($count - $expected))}]
    }
    return $worst
}

# settling

# least-squares slope of a sequence against its index
proc top::slope {values} {
    set values [measure::numbers $values values]
    set n [llength $values]
    if {$n < 2} {
        error "measure: a slope needs at least two values"
    }
    set mean_x [expr {($n - 1) / 2.0}]
    set mean_y [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    set k 0
    foreach value $values {
        set sxy [expr {$sxy + ($k - $mean_x) * ($value - $mean_y)}]
        set sxx [expr {$sxx + ($k - $mean_x) ** 2}]
        incr k
    }
    return [expr {$sxy / $sxx}]
}

proc top::mean {values} {
    set values [measure::numbers $values values]
    if {![llength $values]} {
        error "measure: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The error is settled at cycle k when the least-squares slope of the 80 errors to k is under
# 0.1 ps a cycle, so the fitted line moves by less than 8 ps over the span. One step of h in
# the span moves the slope by at most 1.5 h / 80, so a single step of up to 5 ps cannot trip it,
# while a drift of 0.1 ps a cycle or a tail that still decays by that much does. The result is
# the first cycle from which that holds at every later cycle, or -1.
proc top::settled_at {errors {drift 0.1e-12}} {
    variable settled_span
    set errors [measure::numbers $errors errors]
    set since -1
    for {set k [expr {$settled_span - 1}]} {$k < [llength $errors]} {incr k} {
        set slope [top::slope [lrange $errors $k-[expr {$settled_span - 1}] $k]]
        if {abs($slope) < $drift} {
            if {$since < 0} {
                set since $k
            }
        } else {
            set since -1
        }
    }
    return $since
}

# tail figures of a phase-error sequence in seconds, the drift over the settling span
proc top::tail {errors} {
    variable settled_span
    set errors [measure::numbers $errors errors]
    if {[llength $errors] < $settled_span} {
        error "measure: [llength $errors] cycles, at least $settled_span are needed for the tail"
    }
    set last [lrange $errors end-19 end]
    set even {}
    set odd {}
    set k [expr {[llength $errors] - 20}]
    foreach value $last {
        if {$k % 2} {
            lappend odd $value
        } else {
            lappend even $value
        }
        incr k
    }
    return [dict create \
        drift [top::slope [lrange $errors end-[expr {$settled_span - 1}] end]] \
        mean [top::mean $last] \
        mean_before [top::mean [lrange $errors end-39 end-20]] \
        pp [measure::peak_to_peak $last] \
        even_odd [expr {[top::mean $even] - [top::mean $odd]}]]
}

# settling run: transistor detector, pump and filter with the behavioural oscillator and dividers

# The vco, the ilfd /4 and the first two TSPC stages are one Verilog-A block fitted at the
# corner (vco_feedback), which drives div4 from the integrated phase. The last /2 is the
# transistor TSPC, so fb_clk keeps its real driver and both detector inputs carry their
# buffers and /2 stages.
proc top::settling_circuit {preset release refdelay} {
    set body [top::loop_sources $preset $release $refdelay]
    append body [top::bias_line]
    append body "xpfd vdd 0 cp_en ref_clk fb_clk up upb dn dnb phase_ok pfd\n"
    append body "xcp vdd 0 cp_en icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"
    append body "xlpf vdd 0 tg_en preset_en vpreset vctrl lpf\n"
    append body "xbref vdd 0 ref_clk ref_buf clk_buf\nxdivr vdd 0 rst ref_buf clk tspc_div2\n"
    append body "xbfb vdd 0 fb_clk fb_buf clk_buf\nxdivc vdd 0 div_rst fb_buf cnt_clk tspc_div2\n"
    append body "xdiv3 vdd 0 div_rst div4 fb_clk tspc_div2\n"
    # the varactor wells load vctrl in the drawn vco, measured at the corner
    append body "cvar vctrl 0 [dict get $preset cvar]\n"
    set v [dict get $preset vctrl]
    append body ".ic v(vctrl)=$v v(xlpf.nr)=$v v(xlpf.nc)=$v\n"
    append body ".options method=trap trtol=0.3\n"
    return $body
}

# The ilfd is taken as locked, so it divides by exactly 4 and needs no window. The divider
# delay is that of the transistor /8 fitted at the corner, and the edge of div4 has the slope
# of a 50 ps ramp at mid-supply.
proc top::settling_models {preset params} {
    set vdd [bench::env vdd]
    set body "nfeedback vctrl vco_en div_rst div4 feedback_fit\n"
    append body ".model feedback_fit vco_feedback f0=[dict get $preset f0] v0=[dict get $preset v0]"
    append body " kvco=[dict get $preset kvco] kvco2=[dict get $preset kvco2] fnom=$::top::fvco ratio=16"
    append body " delay=[dict get $params div_delay] vdd=$vdd ven=$vdd tedge=50e-12\n"
    return $body
}

# The phase states have no dc solution, so the transient starts from initial conditions. They
# are the operating point of the same deck with div4 held low in place of the behavioural
# block, to avoid the charge that a start from zero dumps on vctrl.
#
# The step is ngspice's own under settling_step, 50 ps, so that no 50 ps edge of div4 lies
# between two time points unseen by the truncation test. That test runs at trtol 0.3 instead
# of 7, which puts steps of a few ps on the detector's edges and pump pulses. Over the first
# 72 cycles at tt the errors of a run at trtol 7 under 20 ps steps were up to 6 ps off a run
# at 2 ps steps, and at trtol 0.3 they are within 0.6 ps of it, with about as many points.
proc top::settling_run {tag preset params release refdelay stop} {
    package require shelq::model
    variable settling_step
    set dir [bench::dir]
    set circuit [top::settling_circuit $preset $release $refdelay]
    set state [file join $dir ${tag}_state.ic]
    set body $circuit
    append body "vdiv4 div4 0 0\nvholdop vctrl 0 [dict get $preset vctrl]\n"
    append body ".control\nop\nwrnodev $state\nquit\n.endc\n"
    bench::ngspice [bench::deck ${tag}_op $body {}]
    if {![file exists $state]} {
        error "top: the operating point of $tag left no node voltages"
    }

    set body $circuit
    append body [top::settling_models $preset $params]
    append body ".include $state\n"
    append body ".control\n"
    append body "pre_osdi [model::osdi vco_feedback]\n"
    append body "set wr_vecnames\nset wr_singlescale\n"
    append body "save v(ref_clk) v(fb_clk) v(vctrl)\n"
    append body "tran 1p $stop 0 $settling_step uic\n"
    append body "wrdata [file join $dir $tag.dat] v(ref_clk) v(fb_clk) v(vctrl)\n"
    append body "rusage all\nquit\n.endc\n"
    return [bench::ngspice [bench::deck $tag $body {}]]
}

# rising edges of a detector input, refined between the time points of the settling run
proc top::settling_edges {data vector} {
    return [measure::edges [dict get $data time] [dict get $data $vector] [expr {[bench::env vdd] / 2}] rise]
}

# vctrl load of the drawn vco, from the charge that a 50 mV step draws between two zero
# crossings of the running tank a whole number of cycles apart
proc top::varactor_load {band code vctrl} {
    set dv 0.05
    set body [top::vco_circuit $band $code "pwl(0 $vctrl 3n $vctrl 3.5n [expr {$vctrl + $dv}])"]
    append body ".ic v(vco_p)=0.9 v(vco_n)=0.7\n"
    append body ".options method=trap\n.tran $::top::step 6n 0 $::top::step\n"
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] varactor.dat] v(vco_p) v(vco_n) i(vctl)\nquit\n.endc\n"
    bench::ngspice [bench::deck varactor $body {spice/coils.spice}]
    set data [measure::read_wrdata [file join [bench::dir] varactor.dat]]
    set edges [top::differential_edges $data v(vco_p) v(vco_n)]
    set before [lindex [lmap t $edges {if {$t > 2.9e-9} continue; set t}] end]
    set after [lindex [lmap t $edges {if {$t < 5e-9} continue; set t}] 0]
    if {$before eq "" || $after eq ""} {
        error "top: the vco did not run around the vctrl step"
    }
    # the source current flows into vctl, so charge drawn by the vco is its negative
    set charge [top::integral [dict get $data time] [dict get $data i(vctl)] $before $after]
    return [expr {-$charge / $dv}]
}

# trapezoidal integral of a sampled record between two times, interpolating the ends
proc top::integral {times values from to} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: an integral needs equal time and value records of two points or more"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "measure: integral limits $from to $to lie outside the record"
    }
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} continue
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + ($va + $vb) / 2 * ($b - $a)}]
    }
    return $sum
}

# standby and wake

# every block as the logic leaves it in standby, codes kept
proc top::standby_controls {} {
    return [dict create standby 1 tg_en 0 preset_en 0 cp_en 0 div_rst 1 vco_en 0 inj_bias_en 0 rst 0]
}

# time from which every later sample stays within tolerance of the final value (mean of the
# last span seconds); the record must end settled
proc top::settle_time {times values span tolerance} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set end [lindex $times end]
    set tail [lmap t $times v $values {if {$t < $end - $span} continue; set v}]
    set final [top::mean $tail]
    set since {}
    foreach t $times v $values {
        if {abs($v - $final) > $tolerance} {
            set since {}
        } elseif {$since eq ""} {
            set since $t
        }
    }
    if {$since eq "" || $since > $end - $span} {
        error "measure: the record has not settled within $tolerance of [format %.4g $final] before its last $span s"
    }
    return $since
}

# mean of a record over each bin of the given width, as {bin_end mean} pairs, so that the
# ripple of the running oscillators does not decide when a bias line has settled
proc top::bin_means {times values width} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set result {}
    set start [lindex $times 0]
    set end [expr {$start + $width}]
    set sum 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 > $end} {
            if {$span > 0} {
                lappend result $end [expr {$sum / $span}]
            }
            set end [expr {$end + $width * ceil(($t1 - $end) / $width)}]
            set sum 0.0
            set span 0.0
        }
        set sum [expr {$sum + ($v0 + $v1) / 2 * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span > 0} {
        lappend result [lindex $times end] [expr {$sum / $span}]
    }
    if {[llength $result] < 4} {
        error "measure: the record spans fewer than two bins of $width s"
    }
    return $result
}

# peak of |p - n| between successive rising crossings, as {crossing peak} pairs
proc top::cycle_peaks {times positive negative} {
    set diff [lmap p $positive n $negative {expr {$p - $n}}]
    set edges [measure::crossings $times $diff 0 rise]
    set peaks {}
    set index 0
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set peak 0.0
        while {$index < [llength $times] && [lindex $times $index] < $start} {
            incr index
        }
        for {set k $index} {$k < [llength $times] && [lindex $times $k] < $end} {incr k} {
            set peak [expr {max($peak, abs([lindex $diff $k]))}]
        }
        lappend peaks $start $peak
    }
    return $peaks
}

# Phase of each ilfd edge after from against the vco, in vco cycles less four a cycle, with the
# vco frequency about it, as {f phase ...}. An injection-locked divider sits at a phase that
# moves with its input frequency, by 1 / (2 pi flock cos theta) cycles a hertz of f / 4.
proc top::ilfd_pull {vco ilfd from} {
    set vco [measure::increasing $vco "vco edges"]
    set ilfd [measure::increasing $ilfd "ilfd edges"]
    set from [measure::number $from from]
    set pairs {}
    set index 0
    set count 0
    foreach edge $ilfd {
        while {$index < [llength $vco] - 1 && [lindex $vco $index+1] <= $edge} {
            incr index
        }
        if {[lindex $vco $index] > $edge || $index < 2 || $index >= [llength $vco] - 3} {
            continue
        }
        set t0 [lindex $vco $index]
        set t1 [lindex $vco $index+1]
        set phase [expr {$index + ($edge - $t0) / ($t1 - $t0) - 4 * $count}]
        incr count
        if {$edge < $from} continue
        lappend pairs [expr {4.0 / ([lindex $vco $index+2] - [lindex $vco $index-2])}] $phase
    }
    return $pairs
}

# locking strength flock cos theta of the ilfd, from the slope of its phase against a quarter of
# the vco frequency in {f phase ...} pairs
proc top::lock_strength {pairs} {
    set pairs [measure::numbers $pairs "ilfd phase pairs"]
    if {[llength $pairs] < 6 || [llength $pairs] % 2} {
        error "measure: the ilfd phase needs three {f phase} pairs or more"
    }
    set quarters {}
    set phases {}
    foreach {f phase} $pairs {
        lappend quarters [expr {$f / 4}]
        lappend phases $phase
    }
    set mean_x [top::mean $quarters]
    set mean_y [top::mean $phases]
    set sxy 0.0
    set sxx 0.0
    foreach x $quarters y $phases {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx < 1e10} {
        error "measure: the vco frequency spreads over [format %.3g [expr {sqrt($sxx / [llength $quarters]) * 4}]] Hz, too little for the ilfd's pull"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope == 0} {
        error "measure: the ilfd phase does not move with its input frequency"
    }
    return [expr {1.0 / (2 * acos(-1.0) * abs($slope))}]
}

# First ilfd edge from which the ilfd phase, counted in vco cycles less four a cycle, stays within
# tolerance of its mean over the last span edges. Judging the accumulated phase catches a slow slip
# and ignores the scatter of single edges interpolated between time steps. The phase may drift by
# at most half the tolerance over the last two spans.
proc top::lock_time {vco ilfd {tolerance 0.1} {span 16}} {
    set vco [measure::increasing $vco "vco edges"]
    set ilfd [measure::increasing $ilfd "ilfd edges"]
    set edges {}
    set phases {}
    set index 0
    set count 0
    foreach edge $ilfd {
        while {$index < [llength $vco] - 1 && [lindex $vco $index+1] <= $edge} {
            incr index
        }
        if {[lindex $vco $index] > $edge || $index >= [llength $vco] - 1} {
            continue
        }
        set t0 [lindex $vco $index]
        set t1 [lindex $vco $index+1]
        lappend edges $edge
        lappend phases [expr {$index + ($edge - $t0) / ($t1 - $t0) - 4 * $count}]
        incr count
    }
    if {[llength $phases] < 2 * $span} {
        error "measure: [llength $phases] ilfd edges within the vco record, [expr {2 * $span}] needed"
    }
    set final [top::mean [lrange $phases end-[expr {$span - 1}] end]]
    set drift [expr {2 * $span * [top::slope [lrange $phases end-[expr {2 * $span - 1}] end]]}]
    if {abs($drift) > $tolerance / 2} {
        error "measure: the ilfd is not locked to a quarter of the vco at the end of the record\
            (phase drifts [format %.3f $drift] vco cycles over the last [expr {2 * $span}] edges)"
    }
    set since {}
    for {set k [expr {[llength $phases] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $phases $k] - $final) > $tolerance} {
            break
        }
        set since $k
    }
    if {$since eq "" || [llength $phases] - $since < $span} {
        error "measure: the ilfd is not locked to a quarter of the vco at the end of the record"
    }
    return [lindex $edges $since]
}

# From a settled standby, the bias, oscillators and their buffers are woken at once. The wake
# delay runs to the last of: every bias line settled, the vco amplitude within 10 %, the ilfd
# locked to a quarter of the vco.
proc top::wake {{preset {}}} {
    if {$preset eq ""} {
        set preset [top::preset]
    }
    set t0 5e-9
    # The slowest corner wakes in about 150 ns, on its cml bias line. The record ends 30 ns later,
    # which holds the 10 ns that the settling test judges and the ilfd's 32 locked edges.
    set stop [expr {$t0 + 180e-9}]
    # 25 steps a vco cycle: the wake is judged to a nanosecond, and the trapezoidal rule slows
    # the vco by about 0.5 %, well inside the ilfd's locking range
    set step [expr {2 * $::top::step}]
    set edge 50e-12
    set body [top::sources 1e-9]
    append body [top::controls [dict merge [dict remove [top::standby_controls] standby vco_en inj_bias_en] \
        [top::code_controls [dict get $preset band] [dict get $preset code] [dict get $preset icp_code]]]]
    foreach {name from} {standby 1 vco_en 0 inj_bias_en 0} {
        set to [expr {1 - $from}]
        append body "vc_$name c_$name 0 pwl(0 [expr {$from ? "{vdd}" : 0}] $t0 [expr {$from ? "{vdd}" : 0}]"
        append body " [expr {$t0 + $edge}] [expr {$to ? "{vdd}" : 0}])\n"
        append body "rc_$name c_$name $name 1k\n"
    }
    append body "xtop vdd 0 ref_clk rst clk_i_p clk_q_p clk_i_n clk_q_n b0 b1 b2 b3 c0 c1 c2 icp0 icp1\n"
    append body "+ standby tg_en preset_en cp_en div_rst vco_en inj_bias_en clk fb_clk cnt_clk phase_ok vctrl shelq_top\n"
    set v [dict get $preset vctrl]
    append body ".ic v(vctrl)=$v v(xtop.xpll.xlpf.nr)=$v v(xtop.xpll.xlpf.nc)=$v\n"
    # A noiseless simulator never starts a balanced tank. A 1 uA, 35 ps pulse every ns into
    # each tank, about the charge of its own kT/C noise, stands in for the noise that does.
    foreach node {vco_p ilfd_p} {
        append body "ikick_$node 0 xtop.xpll.$node pulse(0 1u $t0 10p 10p 25p 1n)\n"
    }
    append body ".options method=trap\n"
    append body ".tran $step $stop 0 $step\n"
    set biases {ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml vinj}
    set vectors {v(xtop.xpll.vco_p) v(xtop.xpll.vco_n) v(xtop.xpll.ilfd_p) v(xtop.xpll.ilfd_n)}
    foreach name $biases {
        lappend vectors v(xtop.xpll.$name)
    }
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata [file join [bench::dir] wake.dat] $vectors\nrusage all\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck wake $body]]
    set data [measure::read_wrdata [file join [bench::dir] wake.dat]]
    set times [dict get $data time]

    set result [dict create cpu_s [bench::cpu $log]]
    set valid $t0
    foreach name $biases {
        set means [top::bin_means $times [dict get $data v(xtop.xpll.$name)] 1e-9]
        set final [lindex $means end]
        set when [top::settle_time [dict keys $means] [dict values $means] 10e-9 [expr {max(0.02 * abs($final), 5e-3)}]]
        dict set result ${name}_s [expr {$when - $t0}]
        set valid [expr {max($valid, $when)}]
    }
    set peaks [top::cycle_peaks $times [dict get $data v(xtop.xpll.vco_p)] [dict get $data v(xtop.xpll.vco_n)]]
    set when [top::settle_time [dict keys $peaks] [dict values $peaks] 5e-9 [expr {0.1 * [lindex $peaks end]}]]
    dict set result vco_amplitude_v [lindex $peaks end]
    dict set result vco_s [expr {$when - $t0}]
    set valid [expr {max($valid, $when)}]
    set vco [top::differential_edges $data v(xtop.xpll.vco_p) v(xtop.xpll.vco_n)]
    set ilfd [top::differential_edges $data v(xtop.xpll.ilfd_p) v(xtop.xpll.ilfd_n)]
    set when [top::lock_time $vco $ilfd]
    dict set result ilfd_s [expr {$when - $t0}]
    set valid [expr {max($valid, $when)}]
    dict set result wake_s [expr {$valid - $t0}]
    return [dict merge $result [top::standby_leakage $preset]]
}

# change of C1 over span seconds of a standby record, and the mean current out of C1 that it
# implies; droop_v is negative when C1 falls
proc top::standby_droop {times values span cap} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set cap [measure::number $cap "C1"]
    if {$cap <= 0} {
        error "top: C1 measured as [format %.3g $cap] F"
    }
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "top: standby record has [llength $times] times and [llength $values] values"
    }
    set start [lindex $times 0]
    set stop [expr {$start + $span}]
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        error "top: standby record ends at [lindex $times end] s, before [format %.3g $stop] s"
    }
    set end [lindex $values end]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 < $stop} continue
        set t0 [lindex $times [expr {$k - 1}]]
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        set end [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($stop - $t0) / ($t1 - $t0) : $v1}]
        break
    }
    set droop [expr {$end - [lindex $values 0]}]
    return [dict create droop_v $droop leak_a [expr {-$droop * $cap / $span}]]
}

# C1 over 1 ms of standby, from the state the loop leaves: C1, R, vctrl and the pump's dummy
# line at the preset vctrl, every other node at its standby level. C1 comes from the admittance
# of its node at 1 kHz, and leak_end_a is the leakage out of C1 once vctrl has reached its own
# standby level. vctrl_droop_v is the change of vctrl itself, which C2 shares with C1 on wake.
proc top::standby_leakage {preset} {
    set v [dict get $preset vctrl]
    set span 1e-3
    set circuit [top::controls [dict merge [top::standby_controls] \
        [top::code_controls [dict get $preset band] [dict get $preset code] [dict get $preset icp_code]]]]
    append circuit "xtop vdd 0 ref_clk rst clk_i_p clk_q_p clk_i_n clk_q_n b0 b1 b2 b3 c0 c1 c2 icp0 icp1\n"
    append circuit "+ standby tg_en preset_en cp_en div_rst vco_en inj_bias_en clk fb_clk cnt_clk phase_ok vctrl shelq_top\n"
    # a small gmin keeps the solver's own shunts below the leakage at the cold corner
    append circuit ".options gmin=1e-15\n"

    set body [top::sources 1e-9]
    append body $circuit
    append body "vhold xtop.xpll.xlpf.nc 0 dc $v ac 1\n"
    append body ".control\nop\nlet leak = -i(vhold)\nprint leak\n"
    append body "ac lin 1 1k 1k\nlet cap = -imag(i(vhold)) / (2 * pi * 1e3)\nprint cap\nquit\n.endc\n"
    set log [bench::ngspice [bench::deck leakage $body]]
    set leak [bench::meas $log leak]
    set cap [bench::meas $log cap]

    # The reference is held low, because the detector is held in reset in standby and a
    # running reference would cost 150 thousand cycles of steps. The dummy line starts at
    # vctrl because the pump's buffer holds it there until standby.
    set body "vsup vdd 0 {vdd}\nvref ref_clk 0 0\n"
    append body $circuit
    append body ".ic v(vctrl)=$v v(xtop.xpll.xlpf.nr)=$v v(xtop.xpll.xlpf.nc)=$v v(xtop.xpll.xcp.vdum)=$v\n"
    append body ".tran 1u $span 0 20u\n"
    set record [file join [bench::dir] standby_droop.dat]
    append body ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
    append body "wrdata $record v(xtop.xpll.xlpf.nc) v(vctrl)\nrusage time\nquit\n.endc\n"
    file delete $record
    set log [bench::ngspice [bench::deck standby_droop $body]]
    if {[string match -nocase "*IC on non-existent node*" $log]} {
        error "top: an initial condition of the standby run names no node (see the standby_droop log)"
    }
    set data [measure::read_wrdata $record]
    set times [dict get $data time]
    set result [top::standby_droop $times [dict get $data v(xtop.xpll.xlpf.nc)] $span $cap]
    set line [top::standby_droop $times [dict get $data v(vctrl)] $span $cap]
    return [dict merge $result [dict create c1_f $cap leak_end_a $leak vctrl_droop_v [dict get $line droop_v]]]
}
