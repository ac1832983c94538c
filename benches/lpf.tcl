lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench

# the filter resistor as drawn, read from the lpf netlist
set resistor [bench::resistor [bench::env netlist] lpf XR1]
set cpu 0.0

# tg series resistance, both ends held at each point of the window
set levels {0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25}
set sweep ""
foreach level $levels {
    set tag [string map {. _} $level]
    append sweep "alter vset dc = $level\nac lin 1 1meg 1meg\n"
    append sweep "let ratio_$tag = real((v(vctrl) - v(xlpf.nr)) / (v(xlpf.nr) - v(xlpf.nc)))\nprint ratio_$tag\n"
}
set body "
vsup vdd 0 {vdd}
vtg tg_en 0 {vdd}
vpe preset_en 0 0
vpre vpreset 0 0.85
vset vctrl 0 dc 0.85 ac 1
xlpf vdd 0 tg_en preset_en vpreset vctrl lpf
vr rtop 0 1
xr rtop 0 0 $resistor
.control
op
let r_ohm = 1 / abs(i(vr))
print r_ohm
$sweep
rusage time
.endc
"
set log [bench::ngspice [bench::deck lpf_tg $body {}]]
set r_ohm [bench::meas $log r_ohm]
set worst 0.0
foreach level $levels {
    set tg [expr {[bench::meas $log ratio_[string map {. _} $level]] * $r_ohm}]
    set worst [expr {max($worst, $tg)}]
}
bench::figure tg_worst_ohm $worst
bench::figure r_ohm $r_ohm
if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
    set cpu [expr {$cpu + $seconds}]
}

# preset at cold start: C1 empty, preset and tg on, then preset off at lock entry
set body {
vsup vdd 0 {vdd}
vstb standby 0 0
vzero off 0 0
vtg tg_en 0 {vdd}
vpe preset_en 0 pwl 0 {vdd} 20u {vdd} 20.05u 0
xbias vdd 0 standby off off off ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xlpf vdd 0 tg_en preset_en vpreset vctrl lpf
.ic v(xlpf.nc)=0 v(vctrl)=0
.tran 10n 23u
.meas tran v_before find v(vctrl) at=19.9u
.meas tran v_after find v(vctrl) at=23u
.meas tran v_c1 find v(xlpf.nc) at=19.9u
.meas tran step_mv param='1000*(v_after-v_before)'
.control
run
rusage time
.endc
}
set log [bench::ngspice [bench::deck lpf_preset $body {}]]
bench::figure preset_step_mv [bench::meas $log step_mv]
bench::figure vpreset_v [bench::meas $log v_before]
if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
    set cpu [expr {$cpu + $seconds}]
}

# tg off at 125 C, C1 held at each level and vctrl at 0, the same level or vdd
set sweep ""
set index 0
foreach level {0.45 0.85 1.25} {
    foreach side [list 0 $level [bench::env vdd]] {
        append sweep "alter vc1 dc = $level\nalter vset dc = $side\nop\nlet leak_$index = abs(i(vc1))\nprint leak_$index\n"
        incr index
    }
}
set body "
.temp 125
vsup vdd 0 {vdd}
vtg tg_en 0 0
vpe preset_en 0 0
vpre vpreset 0 0.85
vset vctrl 0 0.85
vc1 xlpf.nc 0 0.85
xlpf vdd 0 tg_en preset_en vpreset vctrl lpf
.control
$sweep
rusage time
.endc
"
set log [bench::ngspice [bench::deck lpf_leak $body {}]]
set leak 0.0
set equal 0.0
for {set k 0} {$k < $index} {incr k} {
    set leak [expr {max($leak, [bench::meas $log leak_$k])}]
    if {$k % 3 == 1} {
        set equal [expr {max($equal, [bench::meas $log leak_$k])}]
    }
}
bench::figure tg_leak_equal_pa_125c [expr {1e12 * $equal}]
bench::figure tg_leak_pa_125c [expr {1e12 * $leak}]
if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
    set cpu [expr {$cpu + $seconds}]
}
bench::figure cpu_s $cpu
