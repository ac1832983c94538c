lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::pump
package require shelq::top

set dir [bench::dir]
set vdd [bench::env vdd]
set fref $::top::fref
set period [expr {1.0 / $fref}]
set cpu 0.0

# codes, band and vctrl as the logic leaves them, with the vco gain of that band there
set preset [top::preset]
dict with preset {}
set kvco_here [expr {$kvco + 2 * $kvco2 * ($vctrl - $v0)}]
bench::figure band $band %d
bench::figure ilfd_code $code %d
bench::figure icp_code $icp_code %d
bench::figure vctrl_v $vctrl
bench::figure kvco_mhz_v [expr {$kvco_here / 1e6}]

# static offset of the pump at that vctrl and code, from the chord alone
set located [pump::offset $vctrl $icp_code]
set offset [dict get $located offset_s]
set cpu [expr {$cpu + [dict get $located cpu_s]}]
bench::figure offset_ps [expr {1e12 * $offset}]

# The feedback comes from the last /8 stage, released from reset before its first drive edge
# so that its parity is known. Each /2 hangs on its input as in the PLL.
proc feedback_lines {drive_edges release} {
    if {[lindex $drive_edges 0] < $release + 0.2e-9} {
        error "spur: the first drive edge at [lindex $drive_edges 0] s comes before the release of the /8 stage"
    }
    set half [expr {$::period / 4}]
    set points "0 0"
    foreach edge $drive_edges {
        foreach start [list $edge [expr {$edge + 2 * $half}]] {
            append points " [format %.12e $start] 0 [format %.12e [expr {$start + 40e-12}]] $::vdd"
            append points " [format %.12e [expr {$start + $half}]] $::vdd [format %.12e [expr {$start + $half + 40e-12}]] 0"
        }
    }
    set text "vdiv4 div4_src 0 pwl($points)\nrdiv4 div4_src div4 50\n"
    append text "vdivrst div_rst 0 pwl(0 {vdd} [format %.12e $release] {vdd} [format %.12e [expr {$release + 50e-12}]] 0)\n"
    append text "xdiv3 vdd 0 div_rst div4 fb_clk tspc_div2\n"
    append text "xbfb vdd 0 fb_clk fb_buf clk_buf\nxdivc vdd 0 div_rst fb_buf cnt_clk tspc_div2\n"
    append text "xbref vdd 0 ref_clk ref_buf clk_buf\nxdivr vdd 0 off ref_buf clk tspc_div2\n"
    return $text
}

proc reference_lines {count lead} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$lead + $k * $::period}]
    }
    return [list $edges [pump::clock ref ref_clk $edges]]
}

set supplies "vsup vdd 0 {vdd}\nvstb standby 0 0\nvon on 0 {vdd}\nvoff off 0 0\n"
append supplies [top::controls [top::code_controls $band $code $icp_code]]
append supplies "xbias vdd 0 standby on on on ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias\n"
set detector "xpfd vdd 0 on ref_clk fb_clk up upb dn dnb phase_ok pfd\ncok phase_ok 0 5f\n"
append detector "xcp vdd 0 on icp0 icp1 ibn_cp up upb dn dnb vctrl cp\n"

# lag of the /8 output behind its drive with its loads, pump held
set lead 3e-9
lassign [reference_lines 4 $lead] edges text
set guess [lmap edge $edges {expr {$edge - 150e-12}}]
set body "$supplies$text[feedback_lines $guess 0.5e-9]$detector"
append body "vhold vctrl 0 $vctrl\n.options method=trap\n"
append body ".control\nset wr_vecnames\nset wr_singlescale\ntran 4p [format %.12e [expr {$lead + 3.5 * $period}]] 0 4p\nrusage time\n"
append body "wrdata [file join $dir spur_delay.dat] v(ref_clk) v(fb_clk)\nquit\n.endc\n"
set log [bench::ngspice [bench::deck spur_delay $body {}]]
set cpu [expr {$cpu + [bench::cpu $log]}]
set data [measure::read_wrdata [file join $dir spur_delay.dat]]
set ref [measure::crossings [dict get $data time] [dict get $data v(ref_clk)] [expr {$vdd / 2}] rise]
set fb [measure::crossings [dict get $data time] [dict get $data v(fb_clk)] [expr {$vdd / 2}] rise]
set lags [pump::offsets [lrange $ref 1 end] [lrange $fb 1 end] $period]
set shift [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]

# Pump, filter and the running vco of the chosen band, fed at the static offset; the last
# eight reference cycles are kept, which hold four cycles of the half-rate tone. The
# half-rate tone still carries a start-up transient that fades over some 50 ns, so the
# warm-up keeps its seven cycles. No vco frequency is taken here, and at 32 steps a vco
# cycle the reference ripple stays within 0.2 % of its value at 50 steps.
set count 15
set ripple_step 6.25e-12
lassign [reference_lines $count $lead] edges text
set drive [lmap edge $edges {expr {$edge - 150e-12 - $shift + $offset}}]
set body "$supplies$text[feedback_lines $drive 0.5e-9]$detector"
append body "xlpf vdd 0 on off vpreset vctrl lpf\n"
append body "xvco vdd 0 on ibp_vco vctrl b0 b1 b2 b3 vco_p vco_n vco_ct vco\n"
append body "xl vco_p vco_n vco_ct 0 coil_vco\n"
append body "xbufd vdd 0 on ibn_bufd vco_p vco_n div_p div_n vco_buf_div\n"
append body "xbufi vdd 0 on ibn_bufi vco_p vco_n inj vco_buf_inj\n"
append body [top::vco_loads]
append body ".ic v(vctrl)=$vctrl v(xlpf.nc)=$vctrl v(vco_p)=0.9 v(vco_n)=0.7 v(ilfd_p)=1.0 v(ilfd_n)=0.4\n"
append body ".options method=trap\n"
set stop [expr {[lindex $edges end] + $period / 2}]
set keep [expr {$stop - 8 * $period}]
append body ".control\nset wr_vecnames\nset wr_singlescale\n"
append body "tran $ripple_step [format %.12e $stop] [format %.12e $keep] $ripple_step\nrusage time\n"
append body "wrdata [file join $dir ripple.dat] v(vctrl) v(ref_clk) v(fb_clk)\nquit\n.endc\n"
set log [bench::ngspice [bench::deck spur_ripple $body {spice/coils.spice}]]
set cpu [expr {$cpu + [bench::cpu $log]}]
set data [measure::read_wrdata [file join $dir ripple.dat]]
set times [dict get $data time]

# lag actually met at the detector inputs, for the record
set ref [measure::crossings $times [dict get $data v(ref_clk)] [expr {$vdd / 2}] rise]
set fb [measure::crossings $times [dict get $data v(fb_clk)] [expr {$vdd / 2}] rise]
set lags [pump::offsets $ref $fb $period]
set lag [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
bench::figure fb_lag_ps [expr {1e12 * $lag}]
if {abs($lag - $offset) > 20e-12} {
    error "spur: the feedback lags by [format %.1f [expr {1e12 * $lag}]] ps, 20 ps or more from the static offset"
}

# the drift of vctrl over the window is removed before the tones are taken
set ripple [pump::detrend $times [dict get $data v(vctrl)]]
set amplitude [measure::tone_amplitude $times $ripple $fref]
set half [measure::tone_amplitude $times $ripple [expr {$fref / 2}]]
bench::figure ripple_uv [expr {$amplitude * 1e6}]
bench::figure half_ripple_uv [expr {$half * 1e6}]
bench::figure ref_spur_dbc [measure::spur_dbc $kvco_here $amplitude $fref]
bench::figure half_spur_dbc [measure::spur_dbc $kvco_here $half [expr {$fref / 2}]]
bench::figure cpu_s $cpu
