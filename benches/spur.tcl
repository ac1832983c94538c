lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure

set dir [bench::dir]
set vdd [bench::env vdd]
set fref 150e6
set period [expr {1.0 / $fref}]
set width [expr {$period / 2 - 40e-12}]
# the band search runs only in the loop, so the middle band stands in for the selected one
set band 8
set cpu 0.0

set bits ""
for {set bit 0} {$bit < 4} {incr bit} {
    append bits "vb$bit b$bit 0 [expr {(($band >> $bit) & 1) * $vdd}]\n"
}

set supplies "
vsup vdd 0 {vdd}
vstb standby 0 0
von on 0 {vdd}
vzero off 0 0
xbias vdd 0 standby on on on ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xload_ilfd ibp_ilfd ibp_ilfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xload_cml ibn_cml ibn_cml 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
"

# static offset at mid window, pump into a held vctrl
set runs ""
foreach offset {-10 10} {
    set tag [string map {- m} $offset]
    set delay [expr {1e-9 + $offset * 1e-12}]
    append runs "alter @vf\[pulse\] = \[ 0 $vdd $delay 40p 40p $width $period \]\n"
    append runs "tran 1p 27n 0 2p\n"
    append runs "meas tran q_$tag integ i(vhold) from=20n to=[expr {20e-9 + $period}]\n"
}
set body "$supplies
vr rs 0 pulse(0 $vdd 1n 40p 40p $width $period)
vf fs 0 pulse(0 $vdd 1n 40p 40p $width $period)
rr rs ref 50
rf fs fb 50
vhold vctrl 0 0.85
xpfd vdd 0 on ref fb up upb dn dnb phase_ok pfd
xcp vdd 0 on on off ibn_cp up upb dn dnb vctrl cp
xlpf vdd 0 on off vpreset vctrl lpf
.options method=trap
.control
$runs
rusage time
.endc
"
set log [bench::ngspice [bench::deck spur_offset $body {}]]
set cpu [expr {$cpu + [bench::cpu $log]}]
set low [bench::meas $log q_m10]
set high [bench::meas $log q_10]
set offset [expr {-10.0 - $low * 20.0 / ($high - $low)}]
bench::figure offset_ps $offset

# kvco of the vco leaf at the band, two points about mid window
set vco "$supplies
$bits
.param vctrl_set=0.85
vc vctrl 0 {vctrl_set}
xvco vdd 0 on ibp_vco vctrl b0 b1 b2 b3 tp tn ct vco
xlvco tp tn ct 0 coil_vco
xbufd vdd 0 on ibn_bufd tp tn div_p div_n vco_buf_div
xbufi vdd 0 on ibn_bufi tp tn inj vco_buf_inj
cdiv_p div_p 0 30f
cdiv_n div_n 0 30f
cinj inj 0 45f
ikick tp 0 pulse(0 1m 0 10p 10p 50p 1)
.options method=trap
"
set control ".control\nset wr_vecnames\nset wr_singlescale\n"
foreach level {0.80 0.90} {
    append control "alterparam vctrl_set = $level\nreset\ntran 4p 4n 2n 4p\nrusage time\n"
    append control "let vdiff = v(tp) - v(tn)\nwrdata [file join $dir kvco_$level.txt] vdiff\n"
}
append control "quit\n.endc\n"
set log [bench::ngspice [bench::deck spur_kvco "$vco\n$control" {spice/coils.spice}]]
set cpu [expr {$cpu + [bench::cpu $log]}]
set frequency {}
foreach level {0.80 0.90} {
    set data [measure::read_wrdata [file join $dir kvco_$level.txt]]
    lappend frequency [measure::frequency [measure::crossings [dict get $data time] [dict get $data vdiff] 0 rise]]
}
set kvco [expr {abs([lindex $frequency 1] - [lindex $frequency 0]) / 0.1}]
bench::figure kvco_mhz_v [expr {$kvco / 1e6}]

# pump, filter and running vco in lock at the static offset; the last eight cycles are kept
set delay [expr {1e-9 + $offset * 1e-12}]
set stop [expr {1e-9 + 14 * $period}]
set settle [expr {1e-9 + 6 * $period}]
set body "$supplies
$bits
vr rs 0 pulse(0 $vdd 1n 40p 40p $width $period)
vf fs 0 pulse(0 $vdd $delay 40p 40p $width $period)
rr rs ref 50
rf fs fb 50
xpfd vdd 0 on ref fb up upb dn dnb phase_ok pfd
xcp vdd 0 on on off ibn_cp up upb dn dnb vctrl_loop cp
xlpf vdd 0 on off vpreset vctrl_loop lpf
xvco vdd 0 on ibp_vco vctrl_loop b0 b1 b2 b3 tp tn ct vco
xlvco tp tn ct 0 coil_vco
xbufd vdd 0 on ibn_bufd tp tn div_p div_n vco_buf_div
xbufi vdd 0 on ibn_bufi tp tn inj vco_buf_inj
cdiv_p div_p 0 30f
cdiv_n div_n 0 30f
cinj inj 0 45f
ikick tp 0 pulse(0 1m 0 10p 10p 50p 1)
.options method=trap
.ic v(vctrl_loop)=0.85 v(xlpf.nc)=0.85
.control
set wr_vecnames
set wr_singlescale
tran 4p $stop $settle 4p
rusage time
wrdata [file join $dir ripple.txt] v(vctrl_loop)
quit
.endc
"
set log [bench::ngspice [bench::deck spur_ripple $body {spice/coils.spice}]]
set cpu [expr {$cpu + [bench::cpu $log]}]
set data [measure::read_wrdata [file join $dir ripple.txt]]
set amplitude [measure::tone_amplitude [dict get $data time] [dict get $data v(vctrl_loop)] $fref]
bench::figure ripple_uv [expr {$amplitude * 1e6}]
bench::figure ref_spur_dbc [measure::spur_dbc $kvco $amplitude $fref]
bench::figure cpu_s $cpu
