lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure
package require shelq::pump

# the pump's rcp segment in bias is drawn identical to the filter R
set segment [bench::resistor [bench::env netlist] bias XRCP1]
set levels {0.45 0.85 1.25}
set vdd [bench::env vdd]

# static steering states at each level, code 01
set runs ""
foreach level $levels {
    set tag [string map {. _} $level]
    foreach {state upv dnv} {up 1 0 dn 0 1} {
        append runs "alter vup dc = [expr {$upv ? $vdd : 0}]\n"
        append runs "alter vupb dc = [expr {$upv ? 0 : $vdd}]\n"
        append runs "alter vdn dc = [expr {$dnv ? $vdd : 0}]\n"
        append runs "alter vdnb dc = [expr {$dnv ? 0 : $vdd}]\n"
        append runs "alter vset dc = $level\nop\nlet i_${state}_$tag = abs(i(vset))\nprint i_${state}_$tag\n"
    }
}
set body "
vsup vdd 0 {vdd}
vstb standby 0 0
von on 0 {vdd}
vzero off 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vset vctrl 0 0.85
xbias vdd 0 standby off off on ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xcp vdd 0 on on off ibn_cp up upb dn dnb vctrl cp
vr rtop 0 1
xr rtop 0 0 $segment
.control
op
let r_ohm = 1 / abs(i(vr))
print r_ohm
$runs
rusage time
.endc
"
set log [bench::ngspice [bench::deck cp_static $body {}]]

set worst 0.0
foreach level $levels {
    set tag [string map {. _} $level]
    set up [bench::meas $log i_up_$tag]
    set dn [bench::meas $log i_dn_$tag]
    bench::figure icp_up_ua_$tag [expr {1e6 * $up}]
    bench::figure icp_dn_ua_$tag [expr {1e6 * $dn}]
    set mismatch [expr {200.0 * ($up - $dn) / ($up + $dn)}]
    bench::figure mismatch_pct_$tag $mismatch
    if {abs($mismatch) > abs($worst)} {
        set worst $mismatch
    }
}
bench::figure mismatch_pct $worst

# icp r with r from the bias cell's RCP1 segment, a DC run of the same res_high_po as the filter R
set icp [expr {([bench::meas $log i_up_0_85] + [bench::meas $log i_dn_0_85]) / 2.0}]
bench::figure icp_ua [expr {1e6 * $icp}]
bench::figure icp_r_v [expr {$icp * [bench::meas $log r_ohm]}]
set cpu [bench::cpu $log]

# wake from cp_en rising at 10 ns, steered to the dummy, until both mirror gates are within 1 % of their final level
set dir [bench::dir]
set control ".control\nset wr_vecnames\nset wr_singlescale\ntran 1n 3u 0 2n\nrusage time\n"
append control "wrdata [file join $dir wake.dat] v(ibn_cp) v(xcp.vbp)\nquit\n.endc\n"
set body "
vsup vdd 0 {vdd}
vstb standby 0 0
vzero off 0 0
vic0 icp0 0 {vdd}
vic1 icp1 0 0
ven en_src 0 pwl(0 0 10n 0 10.05n {vdd})
ren en_src cp_en 1k
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vset vctrl 0 0.85
xbias vdd 0 standby off off cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xcp vdd 0 cp_en icp0 icp1 ibn_cp up upb dn dnb vctrl cp
.options method=trap
$control"
set log [bench::ngspice [bench::deck cp_wake $body {}]]
set data [measure::read_wrdata [file join $dir wake.dat]]
set wake 0.0
foreach {node name} {v(ibn_cp) n v(xcp.vbp) p} {
    set settled [expr {[pump::settle_time [dict get $data time] [dict get $data $node] 0.01] - 10e-9}]
    bench::figure wake_${name}_ns [expr {1e9 * $settled}]
    set wake [expr {max($wake, $settled)}]
}
bench::figure wake_ns [expr {1e9 * $wake}]
bench::figure cpu_s [expr {$cpu + [bench::cpu $log]}]
