lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench

set vdd [bench::env vdd]
set period 6.6667e-9
set levels {0.45 0.85 1.25}
set offsets {-10 10}

# one reference cycle of pump charge for each hold level and fb offset
set runs ""
foreach level $levels {
    foreach offset $offsets {
        set tag [string map {. _ - m} ${level}_$offset]
        set delay [expr {1e-9 + $offset * 1e-12}]
        append runs "alter vhold dc = $level\n"
        append runs "alter @vf\[pulse\] = \[ 0 $vdd $delay 40p 40p [expr {$period / 2 - 40e-12}] $period \]\n"
        append runs "tran 1p 27n 0 2p\n"
        append runs "meas tran q_$tag integ i(vhold) from=20n to=[expr {20e-9 + $period}]\n"
    }
}
set body "
vsup vdd 0 {vdd}
vstb standby 0 0
von on 0 {vdd}
vzero off 0 0
vr rs 0 pulse(0 $vdd 1n 40p 40p [expr {$period / 2 - 40e-12}] $period)
vf fs 0 pulse(0 $vdd 1n 40p 40p [expr {$period / 2 - 40e-12}] $period)
rr rs ref 50
rf fs fb 50
vhold vctrl 0 0.85
xbias vdd 0 standby off off on ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xpfd vdd 0 on ref fb up upb dn dnb phase_ok pfd
xcp vdd 0 on on off ibn_cp up upb dn dnb vctrl cp
xlpf vdd 0 on off vpreset vctrl lpf
cok phase_ok 0 5f
.options method=trap
.control
$runs
rusage time
.endc
"
set log [bench::ngspice [bench::deck pfd_cp $body {}]]

# zero-charge offset by interpolation between the two points
set worst 0.0
set dead_zone_ok 1
foreach level $levels {
    set tag [string map {. _} $level]
    set low [bench::meas $log q_${tag}_m10]
    set high [bench::meas $log q_${tag}_10]
    if {$high <= 0 || $low >= 0} {
        set dead_zone_ok 0
    }
    if {$high == $low} {
        error "pfd_cp: no charge slope at $level V"
    }
    set zero [expr {-10.0 - $low * 20.0 / ($high - $low)}]
    bench::figure static_error_ps_$tag $zero
    bench::figure charge_fc_${tag}_p10 [expr {1e15 * $high}]
    if {abs($zero) > abs($worst)} {
        set worst $zero
    }
}
bench::figure static_error_ps [expr {abs($worst)}]
bench::figure dead_zone_ok $dead_zone_ok
bench::figure cpu_s [bench::cpu $log]
