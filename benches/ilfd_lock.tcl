lappend auto_path [file join [file dirname [info script]] .. scripts lib]
package require shelq::bench
package require shelq::measure

set vdd [bench::env vdd]
set corner [bench::env corner]
set dir [bench::dir]
set counts {147.5e6 1041 152.5e6 1007}
set accept 0.012
set free_stop 40e-9
set free_step 10e-12
set lock_settle 20e-9
set lock_stop 44e-9
set lock_step 4e-12
set span 0.08
set steps_chosen 5
set steps_neighbour 3
set cpu 0.0

# vco tank swing a side from vco_bank
# ff takes the tt swing because vco_bank has no ff result yet
set amplitude [dict get {tt 0.75 ss 0.41 ff 0.75} $corner]

# injection chain from the vco tank to the first /2
proc circuit {code fin amplitude} {
    set bits {}
    foreach bit {0 1 2} {
        lappend bits "vc$bit c$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return "
vsup vdd 0 {vdd}
vilfd vdd_ilfd 0 {vdd}
vstandby standby 0 0
vvco_en vco_en 0 0
vinj_en inj_bias_en 0 {vdd}
vcp_en cp_en 0 0
[join $bits \n]

xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias

* vco tank as a 1.0 V common-mode sine behind 50 Ohm
vtp stp 0 sin(1.0 $amplitude $fin)
vtn stn 0 sin(1.0 [expr {-$amplitude}] $fin)
rtp stp vco_p 50
rtn stn vco_n 50
xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj

xilfd vdd_ilfd 0 standby ibp_ilfd vinj c0 c1 c2 inj tp tn ct cs ilfd
xlilfd tp tn ct 0 coil_ilfd
xlb cs 0 0 coil_lb
xbuf vdd 0 standby tp tn clk ilfd_buf
xdiv vdd 0 0 clk div2 tspc_div2

* tank kick
ikick tp 0 pulse(0 1m 0.1n 20p 20p 0.3n 1)
"
}

proc run {name body} {
    set log [bench::ngspice [bench::deck $name $body {spice/coils.spice}]]
    set ::cpu [expr {$::cpu + [bench::cpu $log]}]
    return $log
}

proc edges {name start} {
    set data [measure::read_wrdata [file join $::dir $name.txt]]
    set edges [measure::crossings [dict get $data time] [dict get $data v(clk)] [expr {$::vdd / 2}] rise]
    set late {}
    foreach edge $edges {
        if {$edge >= $start} {
            lappend late $edge
        }
    }
    return $late
}

# free-running frequency at a code, vco off and injection bias on
proc free_run {code} {
    set name free_$code
    set body "[circuit $code 4.8e9 0]
.option method=trap
.tran $::free_step $::free_stop 0 $::free_step
.control
set wr_vecnames
set wr_singlescale
run
meas tran ilfd_current avg i(vilfd) from=[expr {$::free_stop / 2}] to=$::free_stop
wrdata $::dir/$name.txt v(clk)
rusage
.endc
"
    set log [run $name $body]
    return [list [measure::frequency [edges $name [expr {$::free_stop / 2}]]] [expr {-1e3 * [bench::meas $log ilfd_current]}]]
}

# lock holds when the output tracks fin/4 in frequency and in phase over the window
proc locked {code fin} {
    set name lock_${code}_[format %.0f [expr {$fin / 1e6}]]
    set body "[circuit $code $fin $::amplitude]
.option method=trap
.tran $::lock_step $::lock_stop 0 $::lock_step
.control
set wr_vecnames
set wr_singlescale
run
let vgs3 = v(xilfd.g) - v(tp)
meas tran m3_vgs_peak max vgs3 from=$::lock_settle to=$::lock_stop
wrdata $::dir/$name.txt v(clk)
rusage
.endc
"
    set log [run $name $body]
    if {![info exists ::vgs_peak($code)]} {
        set ::vgs_peak($code) [bench::meas $log m3_vgs_peak]
    }
    set edges [edges $name $::lock_settle]
    if {[llength $edges] < 10} {
        return 0
    }
    set period [expr {4.0 / $fin}]
    set first [lindex $edges 0]
    set ideal {}
    for {set t $first} {$t <= [lindex $edges end] + $period / 2} {set t [expr {$t + $period}]} {
        lappend ideal $t
    }
    set error [expr {abs([measure::frequency $edges] * $period - 1)}]
    set drift [measure::peak_to_peak [measure::phase_errors $ideal $edges]]
    return [expr {$error < 1e-3 && $drift < 0.05 * $period}]
}

# one edge by bisection between a locked and an unlocked input frequency
proc edge {code inside outside steps} {
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($inside + $outside) / 2}]
        if {[locked $code $middle]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

# calibration over every code
for {set code 0} {$code < 8} {incr code} {
    lassign [free_run $code] free($code) current
    bench::figure fr_code${code}_ghz [expr {$free($code) / 1e9}]
}

# threshold of m3 at its bias point
set body "[circuit 0 4.8e9 0]
.control
op
print @m.xilfd.xm3.msky130_fd_pr__nfet_01v8\[vth\]
print v(xilfd.g)-v(tp)
rusage
.endc
"
set log [run op $body]
regexp {\[vth\]\s*=\s*([-+0-9.eE]+)} $log -> m3_vth

# code whose count is nearest the target count at each reference end
foreach {ref target} $counts {
    set best 0
    for {set code 1} {$code < 8} {incr code} {
        set count [expr {128 * $free($code) / $ref}]
        if {abs($count - $target) < abs(128 * $free($best) / $ref - $target)} {
            set best $code
        }
    }
    set chosen($ref) $best
    set offset($ref) [expr {128 * $free($best) / $ref / $target - 1}]
}

# locking range at the chosen codes and their neighbours
set codes {}
foreach {ref target} $counts {
    foreach code [list [expr {$chosen($ref) - 1}] $chosen($ref) [expr {$chosen($ref) + 1}]] {
        if {$code >= 0 && $code < 8 && $code ni $codes} {
            lappend codes $code
        }
    }
}
foreach code [lsort -integer $codes] {
    set steps $steps_neighbour
    foreach {ref target} $counts {
        if {$chosen($ref) == $code} {
            set steps $steps_chosen
        }
    }
    set centre [expr {4 * $free($code)}]
    if {[locked $code $centre]} {
        set low($code) [edge $code $centre [expr {$centre * (1 - $span)}] $steps]
        set high($code) [edge $code $centre [expr {$centre * (1 + $span)}] $steps]
    } else {
        set low($code) $centre
        set high($code) $centre
    }
    set pct [expr {200 * ($high($code) - $low($code)) / ($high($code) + $low($code))}]
    puts "code $code: [format %.4f [expr {$low($code) / 1e9}]] to [format %.4f [expr {$high($code) / 1e9}]] GHz, [format %.2f $pct] %"
}

# edges at the worst accepted calibration error, over both reference ends
set f_low 0
set f_high Inf
set raw_low 0
set raw_high Inf
set range Inf
set vgs Inf
foreach {ref target} $counts {
    set code $chosen($ref)
    set d $offset($ref)
    set f_low [expr {max($f_low, $low($code) * (1 + $accept) / (1 + $d))}]
    set f_high [expr {min($f_high, $high($code) * (1 - $accept) / (1 + $d))}]
    set raw_low [expr {max($raw_low, $low($code))}]
    set raw_high [expr {min($raw_high, $high($code))}]
    set range [expr {min($range, 200 * ($high($code) - $low($code)) / ($high($code) + $low($code)))}]
    set vgs [expr {min($vgs, $vgs_peak($code))}]
}

foreach {ref target} $counts {
    bench::figure code_[format %.0f [expr {$ref / 1e5}]] $chosen($ref)
}
bench::figure f_low_ghz [expr {$f_low / 1e9}]
bench::figure f_high_ghz [expr {$f_high / 1e9}]
bench::figure f_low_raw_ghz [expr {$raw_low / 1e9}]
bench::figure f_high_raw_ghz [expr {$raw_high / 1e9}]
foreach code [lsort -integer $codes] {
    bench::figure f_low_code${code}_ghz [expr {$low($code) / 1e9}]
    bench::figure f_high_code${code}_ghz [expr {$high($code) / 1e9}]
}
bench::figure range_pct $range
bench::figure m3_vgs_peak_v $vgs
bench::figure m3_vth_v $m3_vth
bench::figure ilfd_current_ma $current
bench::figure cpu_s $cpu %.1f
