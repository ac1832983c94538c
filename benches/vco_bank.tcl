lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure

set dir [bench::dir]
set target 4.8e9
set settle 2e-9
set stop 4e-9
set step 4e-12
set window {0.45 1.25}
set sweep {0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25}

# vco with both buffers and the real bias leaf
set circuit "
vsup vdd 0 {vdd}
vvco vdd_vco 0 {vdd}
vbufd vdd_bufd 0 {vdd}
vbufi vdd_bufi 0 {vdd}
vstandby standby 0 0
vvco_en vco_en 0 {vdd}
vinj_en inj_bias_en 0 {vdd}
vcp_en cp_en 0 0
.param vctrl_set=0.85 bit0=0 bit1=0 bit2=0 bit3=0
vc vctrl 0 {vctrl_set}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}

xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xvco vdd_vco 0 vco_en ibp_vco vctrl b0 b1 b2 b3 tp tn ct vco
xlvco tp tn ct 0 coil_vco
xbufd vdd_bufd 0 vco_en ibn_bufd tp tn div_p div_n vco_buf_div
xbufi vdd_bufi 0 inj_bias_en ibn_bufi tp tn inj vco_buf_inj

* cml_div2 clock inputs and the ilfd injection input with its coupling
cdiv_p div_p 0 30f
cdiv_n div_n 0 30f
cinj inj 0 45f

* diode loads on the bias outputs that this bench leaves unused
xload_ilfd ibp_ilfd ibp_ilfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
xload_cml ibn_cml ibn_cml 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xload_cp ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
cload_preset vpreset 0 1p
cload_vinj vinj 0 1p

* start-up kick, one 50 ps pulse into one tank side
ikick tp 0 pulse(0 1m 0 10p 10p 50p 1)
.option method=trap
"

proc bits {band} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit = [expr {($band >> $bit) & 1}]"
    }
    return [join $lines \n]
}

proc run_name {band vctrl} {
    return [format "band%02d_%03d" $band [expr {round($vctrl * 100)}]]
}

# every run is rebuilt by reset, because a source changed by alter kept the
# previous run's state and could settle the tank into another mode
proc run {band vctrl vectors} {
    global dir settle stop step
    set path [file join $dir [run_name $band $vctrl].txt]
    return "alterparam vctrl_set = $vctrl
reset
tran $step $stop $settle $step
rusage time
let vdiff = v(tp) - v(tn)
wrdata $path $vectors"
}

# reset clears the analysis time, so every run reports its own
proc mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

proc tank_frequency {band vctrl} {
    global dir
    set data [measure::read_wrdata [file join $dir [run_name $band $vctrl].txt]]
    set edges [measure::crossings [dict get $data time] [dict get $data vdiff] 0 rise]
    return [measure::frequency $edges]
}

# every band at both ends of the window
set control ".control\nset wr_vecnames\nset wr_singlescale\n"
for {set band 0} {$band < 16} {incr band} {
    append control [bits $band]\n
    foreach vctrl $window {
        append control [run $band $vctrl vdiff]\n
    }
}
append control "quit\n.endc\n"
set log [bench::ngspice [bench::deck vco_bank_bands "$circuit\n$control" {spice/coils.spice}]]
set cpu [bench::cpu $log]

set bands {}
set centre {}
for {set band 0} {$band < 16} {incr band} {
    set pair {}
    foreach vctrl $window {
        lappend pair [tank_frequency $band $vctrl]
    }
    lappend bands $pair
    lappend centre [expr {abs(([lindex $pair 0] + [lindex $pair 1]) / 2 - $target)}]
}
set nearest [lindex [measure::worst $centre min] 1]

# bank figures
set all [concat {*}$bands]
set f_low [tcl::mathfunc::min {*}$all]
set f_high [tcl::mathfunc::max {*}$all]
set overlap [lindex [measure::overlap_pct $bands] 0]
set spans {}
set steps {}
foreach lower [lrange $bands 0 end-1] upper [lrange $bands 1 end] {
    lappend spans [expr {abs([lindex $lower 1] - [lindex $lower 0])}]
    lappend steps [expr {abs(([lindex $lower 0] + [lindex $lower 1]) - ([lindex $upper 0] + [lindex $upper 1])) / 2}]
}
set last [lindex $bands end]
lappend spans [expr {abs([lindex $last 1] - [lindex $last 0])}]
set step_span [expr {[tcl::mathfunc::max {*}$steps] / [tcl::mathfunc::min {*}$spans]}]

# the band nearest 4.8 GHz across the window
set control ".control\nset wr_vecnames\nset wr_singlescale\n[bits $nearest]\n"
foreach vctrl $sweep {
    append control [run $nearest $vctrl "vdiff v(tp) v(tn) v(inj) v(div_p) v(div_n) i(vvco) i(vbufd) i(vbufi)"]\n
}
append control "quit\n.endc\n"
set log [bench::ngspice [bench::deck vco_bank_sweep "$circuit\n$control" {spice/coils.spice}]]
set cpu [expr {$cpu + [bench::cpu $log]}]

foreach vctrl $sweep {
    dict set frequency $vctrl [tank_frequency $nearest $vctrl]
}

# kvco by central differences over 0.2 V
proc kvco {frequency vctrl} {
    set below [format %.2f [expr {$vctrl - 0.1}]]
    set above [format %.2f [expr {$vctrl + 0.1}]]
    return [expr {([dict get $frequency $above] - [dict get $frequency $below]) / 0.2 / 1e6}]
}

# tank, buffers and currents at mid window
set data [measure::read_wrdata [file join $dir [run_name $nearest 0.85].txt]]
set times [dict get $data time]
set f_mid [dict get $frequency 0.85]
set amplitude [expr {[measure::peak_to_peak [dict get $data vdiff]] / 2}]
set common [mean [concat [dict get $data v(tp)] [dict get $data v(tn)]]]
set inj [measure::tone_amplitude $times [dict get $data v(inj)] $f_mid]
set div_p [measure::tone_amplitude $times [dict get $data v(div_p)] $f_mid]
set div_n [measure::tone_amplitude $times [dict get $data v(div_n)] $f_mid]

bench::figure f_low_ghz [expr {$f_low / 1e9}]
bench::figure f_high_ghz [expr {$f_high / 1e9}]
bench::figure overlap_pct $overlap
bench::figure kvco_low_mhz_v [kvco $frequency 0.55]
bench::figure kvco_mid_mhz_v [kvco $frequency 0.85]
bench::figure kvco_high_mhz_v [kvco $frequency 1.15]
bench::figure step_span_ratio $step_span
bench::figure amplitude_v $amplitude
bench::figure vco_current_ma [expr {-[mean [dict get $data i(vvco)]] * 1e3}]
bench::figure band_nearest $nearest %d
bench::figure f_mid_ghz [expr {$f_mid / 1e9}]
bench::figure tank_cm_v $common
bench::figure inj_swing_v $inj
bench::figure div_swing_v [expr {$div_p + $div_n}]
bench::figure bufd_current_ma [expr {-[mean [dict get $data i(vbufd)]] * 1e3}]
bench::figure bufi_current_ma [expr {-[mean [dict get $data i(vbufi)]] * 1e3}]
bench::figure cpu_s $cpu
