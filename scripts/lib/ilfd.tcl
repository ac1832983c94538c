package provide shelq::ilfd 1.0
package require shelq::bench
package require shelq::measure

namespace eval ilfd {
    # the injected window is centred 0.56 % below four times the free-running
    # frequency at tt, on it at ss and 1.1 % below at ff, so the target is set
    # where the shifted edges at tt leave equal margin to both rows
    variable target_hz 1.208e9
    variable accept 0.012
    variable window_cycles 1024

    variable free_stop 30e-9
    variable free_step 20e-12
    variable lock_settle 25e-9
    variable lock_judge 80e-9
    variable lock_step 4e-12
    variable drift_limit 0.1
    variable span 0.06
    variable steps 5

    variable band 8
    variable cpu 0.0
    variable free
    array set free {}
    variable drive {}
    variable vgs_peak {}
    variable gate_probe 1
    variable levels {spice/coils.spice}

    # the injection: vco_buf_inj from the tank (buffer_drive) or its
    # thevenin equivalent set in source (source_drive)
    variable injector ilfd::buffer_drive
    variable source {}

    variable bias_off "vvco_en vco_en 0 0
xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias"
}

# count of cnt_clk (ilfd / 16) over the window of clk (reference / 2)
proc ilfd::count {frequency fref} {
    variable window_cycles
    return [expr {$frequency / 16.0 * $window_cycles * 2.0 / $fref}]
}

proc ilfd::target_count {fref} {
    variable target_hz
    return [expr {round([ilfd::count $target_hz $fref])}]
}

proc ilfd::run {name body} {
    variable cpu
    variable levels
    set log [bench::ngspice [bench::deck $name $body $levels]]
    set cpu [expr {$cpu + [bench::cpu $log]}]
    return $log
}

proc ilfd::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "ilfd: code must be 0 to 7: $code"
    }
    set lines {}
    foreach bit {0 1 2} {
        lappend lines "vc$bit c$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return [join $lines \n]
}

# ilfd leaf with C1 left out, for the range without the 2f feedback
proc ilfd::open_leaf {} {
    return [regsub -nocase {^\.subckt ilfd } [ilfd::without_feedback [ilfd::leaf]] {.subckt ilfd_open }]
}

# the ilfd subcircuit of the netlist under test, schematic or extracted
proc ilfd::leaf {} {
    set in [open [bench::env netlist]]
    set text [read $in]
    close $in
    if {![regexp -nocase {\n(\.subckt ilfd .*?\n\.ends)} $text -> leaf]} {
        error "ilfd: no ilfd subcircuit in [bench::env netlist]"
    }
    return $leaf
}

# C1 is the one MIM between a and cs; an extraction also has wiring capacitance across its plates
proc ilfd::without_feedback {leaf} {
    set lines {}
    set removed 0
    foreach line [split $leaf \n] {
        set words [regexp -inline -all {\S+} $line]
        set nodes [lsort -dictionary [string tolower [lrange $words 1 2]]]
        if {$nodes eq {a cs}} {
            set element [string tolower [string index [lindex $words 0] 0]]
            if {$element eq "x" && [string match -nocase *cap_mim_m3_1 [lindex $words 3]]} {
                incr removed
                continue
            }
            if {$element eq "c"} {
                continue
            }
        }
        lappend lines $line
    }
    if {$removed != 1} {
        error "ilfd: C1 not found once in the ilfd leaf"
    }
    return [join $lines \n]
}

# ilfd at a code with its next stages, loaded as in the loop
proc ilfd::chain {code leaf {injector {}}} {
    if {$injector eq ""} {
        set injector $ilfd::injector
    }
    return "
vsup vdd 0 {vdd}
vilfd vdd_ilfd 0 {vdd}
vstandby standby 0 0
vinj_en inj_bias_en 0 {vdd}
vcp_en cp_en 0 0
[ilfd::bits $code]

[{*}$injector front]
xilfd vdd_ilfd 0 standby ibp_ilfd vinj c0 c1 c2 inj tp tn ct cs $leaf
xlilfd tp tn ct 0 coil_ilfd
xlb cs 0 0 coil_lb
vbuf vdd_buf 0 {vdd}
xbuf vdd_buf 0 standby tp tn clk ilfd_buf
xdiv vdd 0 0 clk div2 tspc_div2

* tank kick
ikick tp 0 pulse(0 1m 0.1n 20p 20p 0.3n 1)
"
}

proc ilfd::open_extra {leaf} {
    if {$leaf eq "ilfd"} {
        return ""
    }
    return [ilfd::open_leaf]
}

# vco_buf_inj driven from the vco tank; the vco is held off while free-running
proc ilfd::buffer_drive {part {fin 0}} {
    variable bias_off
    switch -- $part {
        front {
            return "xbufi vdd 0 inj_bias_en ibn_bufi vco_p vco_n inj vco_buf_inj"
        }
        free {
            return "$bias_off
vctrl vctrl 0 0.85
xvco vdd 0 vco_en ibp_vco vctrl 0 0 0 vdd vco_p vco_n vco_ct vco
xlvco vco_p vco_n vco_ct 0 coil_vco
xbufd vdd 0 vco_en ibn_bufd vco_p vco_n div_p div_n vco_buf_div
xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2
"
        }
        hold {
            set common [dict get [ilfd::drive] common]
            return "$bias_off
vtp vco_p 0 $common
vtn vco_n 0 $common"
        }
        inject {
            set drive [ilfd::drive]
            set amplitude [dict get $drive amplitude]
            set common [dict get $drive common]
            return "$bias_off
vtp stp 0 sin($common $amplitude $fin)
vtn stn 0 sin($common [expr {-$amplitude}] $fin)
rtp stp vco_p 50
rtn stn vco_n 50"
        }
    }
    error "ilfd: no drive part $part"
}

# vco_buf_inj replaced by its output: a sine at the output common mode in series
# with the output resistance, or the dc output with no swing while free-running
proc ilfd::source_drive {part {fin 0}} {
    variable source
    foreach key {amplitude common rest resistance} {
        if {![dict exists $source $key] || ![string is double -strict [dict get $source $key]]} {
            error "ilfd: source drive has no $key"
        }
    }
    if {[dict get $source resistance] <= 0 || [dict get $source amplitude] <= 0} {
        error "ilfd: source drive needs a positive amplitude and resistance"
    }
    variable bias_off
    set series "rdrive sdrive inj [dict get $source resistance]"
    switch -- $part {
        front {
            return ""
        }
        free - hold {
            return "$bias_off
vdrive sdrive 0 [dict get $source rest]
$series
"
        }
        inject {
            return "$bias_off
vdrive sdrive 0 sin([dict get $source common] [dict get $source amplitude] $fin)
$series"
        }
    }
    error "ilfd: no drive part $part"
}

# transient at a fixed step that writes the listed vectors
proc ilfd::recording {step stop path vectors {measures {}}} {
    return ".option method=trap
.tran $step $stop 0 $step
.control
set wr_vecnames
set wr_singlescale
run
$measures
wrdata $path $vectors
rusage
.endc
"
}

# Source amplitude that gives the wanted fundamental swing at inj with the ilfd as its load,
# at four times the free-running frequency of the code; two passes, the load being nearly linear.
proc ilfd::thevenin {code swing} {
    variable source
    variable lock_step
    set fin [expr {4 * [ilfd::free_frequency $code]}]
    set stop 12e-9
    set from 6e-9
    dict set source amplitude $swing
    for {set pass 1} {$pass <= 2} {incr pass} {
        set name thevenin_${code}_$pass
        set path [file join [bench::dir] $name.txt]
        set body "[ilfd::chain $code ilfd]
[ilfd::source_drive inject $fin]
[ilfd::recording $lock_step $stop $path v(inj)]"
        ilfd::run $name $body
        set data [measure::read_wrdata $path]
        set times {}
        set values {}
        foreach time [dict get $data time] value [dict get $data v(inj)] {
            if {$time >= $from} {
                lappend times $time
                lappend values $value
            }
        }
        set delivered [measure::tone_amplitude $times $values $fin]
        if {$delivered <= 0} {
            error "ilfd: no swing at inj from the source drive"
        }
        dict set source amplitude [expr {[dict get $source amplitude] * $swing / $delivered}]
    }
    return [dict create amplitude [dict get $source amplitude] delivered $delivered]
}

# the injection held without swing, as during calibration
proc ilfd::free_deck {code leaf} {
    variable injector
    return "[ilfd::chain $code $leaf]
[ilfd::open_extra $leaf]
[{*}$injector free]"
}

proc ilfd::free_frequency {code {leaf ilfd}} {
    variable free
    variable free_stop
    variable free_step
    set key [expr {$leaf eq "ilfd" ? $code : "${leaf}_$code"}]
    if {[info exists free($key)]} {
        return $free($key)
    }
    set name free_$key
    set path [file join [bench::dir] $name.txt]
    set currents "meas tran ilfd_current avg i(vilfd) from=[expr {$free_stop / 2}] to=$free_stop
meas tran buffer_current avg i(vbuf) from=[expr {$free_stop / 2}] to=$free_stop"
    set body "[ilfd::free_deck $code $leaf]
[ilfd::recording $free_step $free_stop $path v(clk) $currents]"
    set log [ilfd::run $name $body]
    set data [measure::read_wrdata $path]
    set edges [measure::crossings [dict get $data time] [dict get $data v(clk)] [expr {[bench::env vdd] / 2}] rise]
    set late {}
    foreach edge $edges {
        if {$edge >= $free_stop / 2} {
            lappend late $edge
        }
    }
    if {[llength $late] < 10} {
        error "ilfd: code $code did not oscillate"
    }
    set free($key) [measure::frequency $late]
    set free(current_$key) [expr {-[bench::meas $log ilfd_current]}]
    set free(buffer_$key) [expr {-[bench::meas $log buffer_current]}]
    return $free($key)
}

# the logic's choice: least count error, accepted within 1.2 % of the target
proc ilfd::calibrate {fref} {
    variable accept
    variable target_hz
    set target [ilfd::target_count $fref]
    set best {}
    for {set code 0} {$code < 8} {incr code} {
        set frequency [ilfd::free_frequency $code]
        set error [expr {[ilfd::count $frequency $fref] - $target}]
        if {$best eq "" || abs($error) < abs([dict get $best error])} {
            set best [dict create code $code free_hz $frequency error $error]
        }
    }
    set offset [expr {[dict get $best error] / $target}]
    if {abs($offset) > $accept} {
        error "ilfd: no ILFD code within 1.2 % at [format %.1f [expr {$fref / 1e6}]] MHz\
                (best code [dict get $best code], [format %+.2f [expr {100 * $offset}]] %)"
    }
    return [dict create code [dict get $best code] free_hz [dict get $best free_hz] \
            target_hz $target_hz target_count $target offset_pct [expr {100 * $offset}]]
}

# the running vco on a band through vco_buf_inj into the ilfd, loaded as in the loop
proc ilfd::vco_circuit {band vctrl code} {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        error "ilfd: band must be 0 to 15: $band"
    }
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($band >> $bit) & 1 ? "vdd" : 0}]
    }
    return "[ilfd::chain $code ilfd ilfd::buffer_drive]
vvco_en vco_en 0 {vdd}
vctrl vctrl 0 $vctrl
xbias vdd 0 standby vco_en inj_bias_en cp_en ibp_vco ibp_ilfd ibn_bufd ibn_bufi ibn_cml ibn_cp vpreset vinj bias
xvco vdd 0 vco_en ibp_vco vctrl [join $bits { }] vco_p vco_n vco_ct vco
xlvco vco_p vco_n vco_ct 0 coil_vco
xbufd vdd 0 vco_en ibn_bufd vco_p vco_n div_p div_n vco_buf_div
xcml vdd 0 standby ibn_cml div_p div_n i_p i_n q_p q_n cml_div2
ivkick vco_p 0 pulse(0 1m 0 10p 10p 50p 1)"
}

# vco tank swing and common mode at the corner, band 8 at 0.85 V, loaded as in the loop
proc ilfd::drive {} {
    variable drive
    variable band
    if {$drive ne ""} {
        return $drive
    }
    set path [file join [bench::dir] vco_swing.txt]
    set body "[ilfd::vco_circuit $band 0.85 3]
.option method=trap
.tran 4p 16n 0 4p
.control
set wr_vecnames
set wr_singlescale
run
meas tran early_max max v(vco_p) from=12n to=14n
meas tran early_min min v(vco_p) from=12n to=14n
meas tran swing_max max v(vco_p) from=14n to=16n
meas tran swing_min min v(vco_p) from=14n to=16n
meas tran common avg v(vco_p) from=14n to=16n
let vdiff = v(vco_p) - v(vco_n)
wrdata $path vdiff
rusage
.endc
"
    set log [ilfd::run vco_swing $body]
    set data [measure::read_wrdata $path]
    set edges [measure::crossings [dict get $data time] [dict get $data vdiff] 0 rise]
    set amplitude [expr {([bench::meas $log swing_max] - [bench::meas $log swing_min]) / 2}]
    set early [expr {([bench::meas $log early_max] - [bench::meas $log early_min]) / 2}]
    if {$amplitude < 0.1} {
        error "ilfd: vco did not start for the swing measurement"
    }

    # a swing still growing by 3 % over the last 4 ns has not settled
    if {abs($amplitude - $early) > 0.03 * $amplitude} {
        error "ilfd: vco swing still settling ([format %.3f $early] V, then [format %.3f $amplitude] V)"
    }
    set drive [dict create amplitude $amplitude common [bench::meas $log common] \
            vco_hz [measure::frequency $edges]]
    return $drive
}

# lock holds when the output phase against fin/4 stays bounded over the judged run
proc ilfd::locked {code fin {leaf ilfd}} {
    variable lock_settle
    variable lock_judge
    variable lock_step
    variable vgs_peak
    variable gate_probe
    variable injector
    set stop [expr {$lock_settle + $lock_judge}]
    set name lock_${leaf}_${code}_[format %.0f [expr {$fin / 1e6}]]
    set path [file join [bench::dir] $name.txt]
    set probe ""
    if {$gate_probe} {
        set probe "let vgs3 = v(xilfd.g) - v(tp)
meas tran m3_vgs_peak max vgs3 from=$lock_settle to=$stop"
    }
    set body "[ilfd::chain $code $leaf]
[ilfd::open_extra $leaf]
[{*}$injector inject $fin]
[ilfd::recording $lock_step $stop $path v(clk) $probe]"
    set log [ilfd::run $name $body]
    if {$gate_probe && ![dict exists $vgs_peak $code]} {
        dict set vgs_peak $code [bench::meas $log m3_vgs_peak]
    }
    set data [measure::read_wrdata $path]
    set edges {}
    foreach edge [measure::crossings [dict get $data time] [dict get $data v(clk)] [expr {[bench::env vdd] / 2}] rise] {
        if {$edge >= $lock_settle} {
            lappend edges $edge
        }
    }
    return [ilfd::bounded $edges [expr {4.0 / $fin}] $lock_judge]
}

# phase of each edge against the ideal grid, in cycles; a slip shows as a whole cycle
proc ilfd::bounded {edges period judge} {
    variable drift_limit
    if {[llength $edges] < 0.8 * $judge / $period} {
        return 0
    }
    set first [lindex $edges 0]
    set unwrapped {}
    set count 0
    foreach edge $edges {
        lappend unwrapped [expr {($edge - $first) / $period - $count}]
        incr count
    }
    return [expr {[measure::peak_to_peak $unwrapped] < $drift_limit}]
}

proc ilfd::edge {code inside outside steps leaf} {
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($inside + $outside) / 2}]
        if {[ilfd::locked $code $middle $leaf]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

# input locking edges at a code, bisected from the centre found by a coarse scan
proc ilfd::window {code {leaf ilfd} {steps {}}} {
    variable span
    if {$steps eq ""} {
        set steps $ilfd::steps
    }
    set free [ilfd::free_frequency $code $leaf]
    set found 0
    foreach shift {0 -0.02 0.02 -0.04 0.04} {
        set centre [expr {4 * $free * (1 + $shift)}]
        if {[ilfd::locked $code $centre $leaf]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "ilfd: code $code does not lock within 4 % of four times its free-running frequency"
    }
    set low [ilfd::edge $code $centre [expr {$centre * (1 - $span)}] $steps $leaf]
    set high [ilfd::edge $code $centre [expr {$centre * (1 + $span)}] $steps $leaf]
    return [dict create f_low_hz $low f_high_hz $high]
}

proc ilfd::range_pct {window} {
    set low [dict get $window f_low_hz]
    set high [dict get $window f_high_hz]
    return [expr {200 * ($high - $low) / ($high + $low)}]
}

# edges at the worst accepted calibration error, over the reference ends: a code
# that counts high runs that much slower once accepted at the far end of 1.2 %
proc ilfd::shifted {calibrations windows} {
    variable accept
    if {[llength $calibrations] == 0} {
        error "ilfd: no calibration to shift the edges by"
    }
    set f_low 0
    set f_high Inf
    set raw_low 0
    set raw_high Inf
    set range Inf
    foreach calibration $calibrations {
        set code [dict get $calibration code]
        if {![dict exists $windows $code]} {
            error "ilfd: no window at code $code"
        }
        set window [dict get $windows $code]
        set offset [expr {[measure::number [dict get $calibration offset_pct] "code offset"] / 100}]
        set low [measure::number [dict get $window f_low_hz] "low edge"]
        set high [measure::number [dict get $window f_high_hz] "high edge"]
        if {$low >= $high} {
            error "ilfd: window at code $code is empty ($low to $high Hz)"
        }
        set f_low [expr {max($f_low, $low * (1 + $accept) / (1 + $offset))}]
        set f_high [expr {min($f_high, $high * (1 - $accept) / (1 + $offset))}]
        set raw_low [expr {max($raw_low, $low)}]
        set raw_high [expr {min($raw_high, $high)}]
        set range [expr {min($range, [ilfd::range_pct $window])}]
    }
    return [dict create f_low_hz $f_low f_high_hz $f_high raw_low_hz $raw_low \
            raw_high_hz $raw_high range_pct $range]
}

# first nfet with its gate on g between a and tp: M3, or one of its fingers in an extraction
proc ilfd::injector_instance {leaf} {
    foreach line [split $leaf \n] {
        set words [regexp -inline -all {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x" || [lindex $words 5] ne "sky130_fd_pr__nfet_01v8"} {
            continue
        }
        lassign $words name drain gate source
        if {$gate eq "g" && [lsort [list $drain $source]] eq {a tp}} {
            return $name
        }
    }
    error "ilfd: no injection device between a and tp in the ilfd leaf"
}

proc ilfd::operating_point {code} {
    variable injector
    set device [ilfd::injector_instance [ilfd::leaf]]
    set body "[ilfd::chain $code ilfd]
[{*}$injector hold]
.control
op
print @m.xilfd.$device.msky130_fd_pr__nfet_01v8\[vth\]
let vgs3 = v(xilfd.g) - v(tp)
print vgs3
rusage
.endc
"
    set log [ilfd::run op_$code $body]
    if {![regexp {\[vth\]\s*=\s*([-+0-9.eE]+)} $log -> vth]} {
        error "ilfd: no threshold of M3 in the operating point"
    }
    return [dict create vth $vth vgs [bench::meas $log vgs3]]
}

# peak and trough of the bank nodes whose switches are off, locked at the window centre
proc ilfd::off_nodes {code} {
    variable lock_step
    set nodes {}
    foreach bit {0 1 2} {
        if {!(($code >> $bit) & 1)} {
            lappend nodes x$bit y$bit
        }
    }
    if {$nodes eq ""} {
        set code 0
        set nodes {x0 y0 x1 y1 x2 y2}
    }
    variable injector
    set fin [expr {4 * [ilfd::free_frequency $code]}]
    set measures {}
    foreach node $nodes {
        append measures "meas tran peak_$node max v(xilfd.$node) from=20n to=30n\n"
        append measures "meas tran trough_$node min v(xilfd.$node) from=20n to=30n\n"
    }
    set body "[ilfd::chain $code ilfd]
[{*}$injector inject $fin]
.option method=trap
.tran $lock_step 30n 0 $lock_step
.control
run
$measures
rusage
.endc
"
    set log [ilfd::run off_$code $body]
    set peak -Inf
    set trough Inf
    foreach node $nodes {
        set peak [expr {max($peak, [bench::meas $log peak_$node])}]
        set trough [expr {min($trough, [bench::meas $log trough_$node])}]
    }
    return [dict create peak $peak trough $trough code $code]
}
