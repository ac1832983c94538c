# shelq_ctrl closed around the behavioural loop in ngspice, Icarus through d_cosim
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root scripts lib]
package require shelq::bench
package require shelq::model
package require shelq::fit
package require shelq::logic
package require shelq::pump

set bench_dir [bench::dir]
set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set host [file join $root tests cases logic_host.sv]

# every output of the host, the reference among them, leaves this long after its event, and no
# time step may exceed it
set host_delay 1e-9

proc pump_table {} {
    set in [open [file join $::root rtl shelq_pump_table.svh]]
    set text [read $in]
    close $in
    if {![regexp {PUMP_TABLE_DEFAULT\s*=\s*32'h([0-9a-fA-F_]+)} $text -> hex]} {
        error "logic: no PUMP_TABLE_DEFAULT in rtl/shelq_pump_table.svh"
    }
    return [expr {"0x[string map {_ {}} $hex]"}]
}

# what the logic should find at this case, from the fit and the logic's own rules
proc expectation {case} {
    dict with case {}
    set ilfd_counts {}
    set code 0
    foreach freq $ilfd_code_hz {
        if {($dead >> $code) & 1} {
            lappend ilfd_counts ""
        } else {
            lappend ilfd_counts [expr {round([logic::expected_count $window [expr {$freq / 16.0}] $fref])}]
        }
        incr code
    }
    set result [dict create ilfd_counts $ilfd_counts]
    if {$ilfd_override >= 0} {
        set code $ilfd_override
    } elseif {[catch {logic::choose_code $ilfd_counts $ilfd_target} code]} {
        return [dict set result outcome cal_fail]
    }
    dict set result code $code

    # the band search runs at the preset voltage, not at the bank's fit point, and an ILFD
    # outside its range is pulled toward its free frequency
    set free [lindex $ilfd_code_hz $code]
    set band_counts {}
    set offsets {}
    foreach freq $vco_band_hz kvco $kvco_hz_v kvco2 $kvco2_hz_v2 {
        set input [expr {[logic::vco_frequency [expr {$freq * $vco_scale}] $kvco $kvco2 $vpreset_v] / 4.0}]
        lappend offsets [expr {$input - $free}]
        set output [logic::ilfd_output $input $free $ilfd_lock_hz]
        lappend band_counts [expr {round([logic::expected_count $window [expr {$output / 16.0}] $fref])}]
    }
    dict set result ilfd_offsets $offsets
    dict set result band_counts $band_counts
    if {[catch {logic::choose_band $band_counts $band_target $window} band]} {
        return [dict set result outcome band_fail]
    }
    dict set result band $band
    return [dict set result outcome lock]
}

proc deck {case dir} {
    dict with case {}
    set half [expr {$vdd / 2}]
    if {$standby_us > 0} {
        set leak [logic::leak_current $droop_v $c1_f $standby_us $droop_us]
    } else {
        set leak [logic::leak_current $droop_v $c1_f]
    }
    lassign $icp_code_a i0 i1 i2 i3

    set text "* shelq logic bench, case $name\n"
    append text ".control\n"
    append text "pre_osdi [model::osdi vco_bands]\n"
    append text "pre_osdi [model::osdi ilfd_codes]\n"
    append text "save v(done_a) v(vctrl) v(cap)\n"
    append text "stop when v(done_a) > [expr {$vdd / 2}]\n"
    # a step longer than the host's 1 ns output delay miscounts the ILFD
    append text "tran 1n [expr {$tstop_us * 1e-6}] 0 1n uic\n"
    append text "rusage all\n"
    append text "eprint entry_ref entry_fb\n"
    append text ".endc\n\n"

    append text "* shelq_ctrl and the reference /2 in their host\n"
    append text "aone one pullup\n"
    append text ".model pullup d_pullup(load=1f)\n"
    set levels {b3 b2 b1 b0 c2 c1 c0 i1 i0 standby tg_en preset_en cp_en div_rst vco_en inj_bias_en disturb done}
    append text "ahost \[cnt_d phase_ok cap_ok vctrl_ok\] \[ref_d rst_n $levels\] host\n"
    append text ".model host d_cosim simulation=\"ivlng\" delay=$::host_delay sim_args=\[\"[file join $dir host.vvp]\"\]\n"
    set analog {}
    foreach output $levels {
        lappend analog ${output}_a
    }
    append text "acontrols \[$levels\] \[$analog\] level\n"
    append text ".model level dac_bridge(out_low=0 out_high=$vdd t_rise=20p t_fall=20p)\n\n"

    append text "* oscillators, the /8 in the ILFD's phase\n"
    append text "nvco vctrl vco_en_a b3_a b2_a b1_a b0_a vco_phase vco_frequency vco_fit\n"
    append text ".model vco_fit vco_bands vlogic=$vdd v0=0.85"
    for {set k 0} {$k < 16} {incr k} {
        append text "\n+ f$k=[expr {[lindex $vco_band_hz $k] * $vco_scale}] k$k=[lindex $kvco_hz_v $k] q$k=[lindex $kvco2_hz_v2 $k]"
    }
    append text "\n"
    append text "nilfd vco_phase vco_frequency vco_en_a c2_a c1_a c0_a standby_a div_rst_a cp_en_a fb ilfd_fit\n"
    # three steps a beat cycle of a pulled ILFD, the model's least, count within one of five
    append text ".model ilfd_fit ilfd_codes vlogic=$vdd flock=$ilfd_lock_hz dead=$dead first=$div_first_count beat_steps=3"
    for {set k 0} {$k < 8} {incr k} {
        append text " f$k=[lindex $ilfd_code_hz $k]"
    }
    append text "\n"
    append text "afb \[fb\] \[fb_d\] divider_delay\n"
    append text ".model divider_delay adc_bridge(in_low=$half in_high=$half rise_delay=$div_delay_s fall_delay=$div_delay_s)\n"
    append text "acount one fb_d NULL div_rst cnt_d NULL toggle\n"
    append text ".model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)\n\n"

    append text "* tristate detector, held in reset with the pump off\n"
    append text "aup one ref_d NULL detector_reset up NULL flop\n"
    append text "adn one fb_d NULL detector_reset dn NULL flop\n"
    append text "aboth \[up dn\] both reset_delay\n"
    append text "aclear \[both ~cp_en\] detector_reset gate_or\n"
    append text ".model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)\n"
    append text ".model reset_delay d_and(rise_delay=$pfd_reset_s fall_delay=1p)\n"
    append text ".model gate_or d_or(rise_delay=1p fall_delay=1p)\n\n"

    append text "* first edges compared after each release with the pump enabled\n"
    append text "aentryhold \[~cp_en div_rst\] entry_hold gate_or\n"
    append text "aentryref one ref_d NULL entry_hold entry_ref NULL flop\n"
    append text "aentryfb one fb_d NULL entry_hold entry_fb NULL flop\n\n"

    append text "* phase_ok, UP or DN still high 1 ns after its edge\n"
    append text "areflate ref_d ref_late late\n"
    append text "afblate fb_d fb_late late\n"
    append text ".model late d_buffer(rise_delay=1n fall_delay=1n)\n"
    append text "auplate up ref_late NULL NULL up_late NULL flop\n"
    append text "adnlate dn fb_late NULL NULL dn_late NULL flop\n"
    append text "aphase \[~up_late ~dn_late cp_en\] phase_ok gate_and\n"
    append text ".model gate_and d_and(rise_delay=1p fall_delay=1p)\n\n"

    append text "* pump\n"
    append text "apump \[up dn\] \[up_a dn_a\] unit\n"
    append text ".model unit dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)\n"
    set b0 "(v(i0_a)/$vdd)"
    set b1 "(v(i1_a)/$vdd)"
    # the pump's compliance stops either current within 0.15 V of its rail
    set top [expr {$vdd - 0.15}]
    append text "bpump 0 vctrl i=$pump_sign*(v(up_a)*v(up_gain)*(v(vctrl)<$top?1:0)-v(dn_a)*v(dn_gain)*(v(vctrl)>0.15?1:0))\n"
    append text "+ *($i0+($i1-$i0)*$b0+($i2-$i0)*$b1+($i3-$i2-$i1+$i0)*$b0*$b1)\n\n"

    # the pump's currents follow the transistor pump's wake after cp_en
    append text [pump::wake_lines cp_en_a $half [dict get $case pump_wake_up] [dict get $case pump_wake_dn]]

    append text "* filter, TG, preset and the disturbance\n"
    append text "c2 vctrl 0 $c2_f\n"
    append text "stg vctrl tg tg_en_a 0 switch_tg\n"
    append text "rfilter tg cap $r_ohm\n"
    append text "c1 cap 0 $c1_f\n"
    append text "ileak cap 0 $leak\n"
    append text "vpreset preset 0 $vpreset_v\n"
    append text "spreset vctrl preset preset_en_a 0 switch_preset\n"
    append text "sdisturb vctrl 0 disturb_a 0 switch_disturb\n"
    append text ".model switch_tg sw vt=$half vh=0.1 ron=500 roff=1e12\n"
    append text ".model switch_preset sw vt=$half vh=0.1 ron=2k roff=1e12\n"
    append text ".model switch_disturb sw vt=$half vh=0.1 ron=5k roff=1e12\n\n"

    append text "* analog checks seen by the host\n"
    append text "acap \[cap\] \[cap_ok\] preset_check\n"
    append text ".model preset_check adc_bridge(in_low=[expr {$vpreset_v - 0.05}] in_high=[expr {$vpreset_v - 0.05}])\n"
    append text "alow \[vctrl\] \[above_low\] window_low\n"
    append text ".model window_low adc_bridge(in_low=0.45 in_high=0.45)\n"
    append text "ahigh \[vctrl\] \[above_high\] window_high\n"
    append text ".model window_high adc_bridge(in_low=1.25 in_high=1.25)\n"
    append text "awithin \[above_low ~above_high\] vctrl_ok gate_and\n"
    append text ".model threshold adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)\n\n"

    append text ".ic v(vctrl)=0 v(tg)=0 v(cap)=0\n"
    append text ".options method=gear\n"
    append text ".end\n"

    set path [file join $dir logic.sp]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# one deck in batch mode; the run ends at the stop on done, which ngspice reports as a pause
proc run_deck {deck seconds} {
    set dir [file dirname $deck]
    bench::spiceinit $dir
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec timeout $seconds ngspice -b -o $log $deck 2>@1} result]
    cd $here
    if {![file exists $log]} {
        error "logic: ngspice left no log for $deck: $result"
    }
    set in [open $log]
    set text [read $in]
    close $in
    foreach pattern {{*Error*} {*error:*} {*Fatal*} {*simulation(s) aborted*} {*Timestep too small*}} {
        if {[string match $pattern $text]} {
            error "logic: ngspice failed on $deck (see $log)"
        }
    }
    foreach line [split $text \n] {
        if {[string match *doAnalyses* $line] && ![string match "*pause requested*" $line]} {
            error "logic: ngspice failed on $deck (see $log)"
        }
    }
    if {$status} {
        error "logic: ngspice exited non-zero or ran past $seconds s on $deck (see $log): $result"
    }
    return $text
}

proc compile_host {case dir} {
    dict with case {}
    set args [list iverilog -g2012 -I [file join $::root rtl] -o [file join $dir host.vvp]]
    foreach {parameter value} [list REFERENCE_HALF_NS [expr {0.5e9 / $fref}] SCENARIO $scenario WINDOW $window ILFD_TARGET $ilfd_target \
            BAND_TARGET $band_target ILFD_OVERRIDE $ilfd_override STANDBY_US $standby_us \
            LIMIT_US $limit_us REFDIV_DELAY_NS [expr {$div_release_s * 1e9}]] {
        lappend args -P logic_host.$parameter=$value
    }
    lappend args $::host {*}$::rtl
    if {[catch {exec {*}$args 2>@1} message]} {
        if {[string match *error* $message]} {
            error "logic: iverilog failed: $message"
        }
    }
    if {![file exists [file join $dir host.vvp]]} {
        error "logic: iverilog wrote no host.vvp"
    }
}

# every check of a case, each failure a line
proc judge {case expected records} {
    dict with case {}
    set misses {}
    set released [lindex [logic::records $records reset_released] end 0]
    if {[llength [logic::records $records done]] != 1} {
        return [list "the host never finished"]
    }
    set status [logic::register $records end 1]
    set locked [expr {$status & 1}]
    set cal_fail [expr {($status >> 2) & 1}]
    set band_fail [expr {($status >> 3) & 1}]
    set lost [expr {($status >> 4) & 1}]
    set outcome [dict get $expected outcome]

    # cold starts must lock
    if {$want ne "" && $outcome ne $want} {
        lappend misses "the rule on the model gives $outcome, this case needs $want"
        if {$outcome eq "band_fail"} {
            lappend misses "band counts at the preset [dict get $expected band_counts], target $band_target"
        }
    }

    # calibration counts against the model and the rule
    # a relock repeats the calibration, so the last eight counts are judged
    set counts [logic::counts $records ilfd $released]
    if {$ilfd_override < 0} {
        if {[llength $counts] == 0 || [llength $counts] % 8} {
            lappend misses "[llength $counts] ILFD counts after the last reset, not a multiple of 8"
        } else {
            set counts [lrange $counts end-7 end]
            lappend misses {*}[logic::count_misses $counts [dict get $expected ilfd_counts]]
        }
    }

    switch $outcome {
        cal_fail {
            if {!$cal_fail || $locked} {
                lappend misses "status $status, cal_fail expected"
            }
            if {[logic::control_time $records vco_en 1] ne ""} {
                lappend misses "the VCO was started after a failed calibration"
            }
            return $misses
        }
        band_fail {
            if {!$band_fail || $locked} {
                lappend misses "status $status, band_fail expected"
            }
            if {[logic::control_time $records cp_en 1] ne ""} {
                lappend misses "the pump was enabled after a failed band search"
            }
            return $misses
        }
    }

    # a locking case, or one whose loop never pulls in and ends in recalibration
    if {$scenario != 4 && (!$locked || $cal_fail || $band_fail)} {
        lappend misses "status $status at the end, locked expected"
    }
    set code [logic::register $records end 3]
    set band [logic::register $records end 2]
    set icp [logic::register $records end 4]

    # the choice must follow the rule on the logic's own counts, and on the model's counts
    # within a count where two candidates are that close
    if {$ilfd_override < 0 && [llength $counts] == 8
            && ![catch {logic::choose_code $counts $ilfd_target} from_counts] && $from_counts != $code} {
        lappend misses "ILFD code $code, the rule on the counted values gives $from_counts"
    }
    set model_counts [dict get $expected ilfd_counts]
    set model_code [dict get $expected code]
    if {$code != $model_code} {
        set got_error [expr {[lindex $model_counts $code] eq "" ? 1e9 : abs([lindex $model_counts $code] - $ilfd_target)}]
        if {$got_error - abs([lindex $model_counts $model_code] - $ilfd_target) > 2} {
            lappend misses "ILFD code $code, the rule on the model gives $model_code"
        } else {
            set expected [expectation [dict replace $case ilfd_override $code]]
        }
    }
    set model_counts [dict get $expected band_counts]
    set model_band [dict get $expected band]
    if {$band != $model_band && abs([lindex $model_counts $band] - $band_target)
            - abs([lindex $model_counts $model_band] - $band_target) > 2} {
        lappend misses "band $band, the rule on the model gives $model_band"
    }
    if {!$locked && $scenario != 4} {
        lappend misses [format "band %d puts the ILFD input %.1f MHz from its free frequency at the preset, half range %.1f MHz" \
            $band [expr {[lindex [dict get $expected ilfd_offsets] $band] / 1e6}] [expr {$ilfd_lock_hz / 1e6}]]
    }
    set table_code [expr {([pump_table] >> (2 * $band)) & 3}]
    if {$icp != $table_code} {
        lappend misses "pump code $icp, the table gives $table_code at band $band"
    }
    set measured [lrange [logic::counts $records band $released] end-15 end]
    if {[llength $measured] == 16 && ![catch {logic::choose_band $measured $band_target $window} from_counts]} {
        if {$from_counts != $band} {
            lappend misses "band $band, the rule on the counted values gives $from_counts"
        }
    }

    # Preset state at the band search, at the pump's enable and at lock entry, where the dividers
    # are released after the pump has been enabled for the sequencer's entry cycles.
    set start [logic::control_time $records vco_en 1 $released]
    set enabled [logic::control_time $records cp_en 1 $released]
    set entry [logic::close_time $records $released]
    if {$enabled ne "" && $entry ne ""} {
        set cycles [expr {($entry - $enabled) * $fref / 2e9}]
        if {abs($cycles - $::entry_cycles) > 0.5} {
            lappend misses [format "dividers released %.1f clk cycles after the pump enable, %d expected" $cycles $::entry_cycles]
        }
    }
    foreach {what time} [list "VCO start" $start "pump enable" $enabled "lock entry" $entry] {
        if {$time eq ""} {
            lappend misses "no $what"
            continue
        }
        foreach record [logic::records $records controls] {
            if {[lindex $record end] == $time} {
                if {[lindex $record 4] ne "1"} {
                    lappend misses "C1 below the preset at $what"
                }
                if {$what eq "VCO start" && [lindex $record 3] ne "0110011"} {
                    lappend misses "controls [lindex $record 3] at VCO start"
                }
                if {$what eq "pump enable" && [lindex $record 3] ne "0101111"} {
                    lappend misses "controls [lindex $record 3] at the pump enable"
                }
                if {$what eq "lock entry" && [lindex $record 3] ne "0101011"} {
                    lappend misses "controls [lindex $record 3] at lock entry"
                }
            }
        }
    }

    # the reference /2 clocks the logic while the dividers are held
    set held [expr {[logic::held_time $records div_rst $released] * $fref / 2e9}]
    set seen [lindex [logic::records $records clk_in_div_rst] 0 0]
    if {abs($seen - $held) > 0.01 * $held + 2} {
        lappend misses "$seen clk edges while div_rst was asserted, [format %.0f $held] expected"
    }

    switch $scenario {
        0 {
            if {$lost} {
                lappend misses "lost_lock set in a plain cold start"
            }
        }
        1 {
            set disturbed [lindex [logic::records $records disturb] 0 0]
            if {$disturbed eq ""} {
                lappend misses "no disturbance"
            } else {
                if {!$lost} {
                    lappend misses "lost_lock not set after the disturbance"
                }
                if {[llength [logic::counts $records ilfd $disturbed]] != 8} {
                    lappend misses "no full recalibration after the loss"
                }
                if {[catch {logic::lock_time $records $disturbed} relock]} {
                    lappend misses "no relock after the loss"
                }
            }
        }
        2 {
            set woken [lindex [logic::records $records wake] 0 0]
            if {$woken eq ""} {
                lappend misses "no wake"
            } else {
                foreach address {2 3 4} {
                    if {[logic::register $records before $address] != [logic::register $records end $address]} {
                        lappend misses "register $address changed over standby"
                    }
                }
                set asleep [logic::control_time $records standby 1 $released]
                foreach record [logic::records $records controls] {
                    if {[lindex $record end] == $asleep && [lindex $record 3] ne "1000100"} {
                        lappend misses "controls [lindex $record 3] in standby"
                    }
                }
                if {[llength [logic::counts $records ilfd $asleep]] || [llength [logic::counts $records band $asleep]]} {
                    lappend misses "counted again after standby"
                }
                set relock [logic::status_time $records locked $woken]
                if {$relock eq "" || $relock - $woken > 20000} {
                    lappend misses "no relock within 20 us of the wake write"
                } else {
                    dict set ::timings $name [list relock [expr {($relock - $woken) / 1000.0}]]
                }
                set clocks [lindex [logic::records $records clk_in_standby] 0 0]
                set expected_clocks [expr {$standby_us * 1e-6 * $fref / 2}]
                if {abs($clocks - $expected_clocks) > 0.01 * $expected_clocks} {
                    lappend misses "$clocks clk edges in standby, $expected_clocks expected"
                }
                if {$lost} {
                    lappend misses "lost_lock set over standby"
                }
            }
        }
        4 {
            # loss at the lock timeout, counted from the pump enable that follows LOCKING by a cycle
            set period [expr {2e9 / $fref}]
            if {[catch {logic::loss_time $records $released} lost]} {
                lappend misses $lost
            } else {
                dict set ::timings $name [list loss [expr {$lost / 1000.0}]]
                if {abs($lost - $::lock_timeout_cycles * $period) > 3 * $period} {
                    lappend misses [format "lost_lock %.3f us after the pump enable, the timeout is %.3f us" \
                        [expr {$lost / 1000.0}] [expr {$::lock_timeout_cycles * $period / 1000.0}]]
                }
                set loss [logic::status_time $records lost_lock $released]
                set again [llength [logic::counts $records ilfd $loss]]
                if {$again != 8} {
                    lappend misses "$again ILFD counts after the loss, a full recalibration has 8"
                }
                if {[logic::control_time $records cp_en 0 $loss] eq ""} {
                    lappend misses "the pump stayed on after the loss"
                }
            }
        }
        3 {
            set record [lindex [logic::records $records controls_in_reset] 0]
            if {$record ne [list 0 0 0 1000100 [lindex $record end]]} {
                lappend misses "outputs in reset: $record"
            }
            foreach {address value} {0 0 1 0 5 0 6 4 7 24 8 4 9 0 10 4 13 48 14 0} {
                if {[logic::register $records reset $address] != $value} {
                    lappend misses "register $address is [logic::register $records reset $address] in reset, $value expected"
                }
            }
        }
    }
    return $misses
}

# cases of this corner, every case at tt
set corner [bench::env corner]
set everywhere {cold_147 cold_152 band_short_147 band_short_152}
set typical {no_ilfd_code ilfd_best_1p5 codes_1p3 nearest_1p1 count_stopped_one count_stopped_all no_band
    never_pulls_in loss_relock standby_1ms reset_in_calibration c1_at_0v refdiv_in_div_rst}
set names [expr {$corner eq "tt" ? [concat $everywhere $typical] : $everywhere}]

# the lock timeout of the sequencer in clk cycles, 20 us at 150 MHz, and its cycles from the
# pump enable to the release of the dividers at lock entry
set lock_timeout_cycles 1500
set entry_cycles 20

# cases named on the command line or in LOGIC_CASES; named cases end the run non-zero on a miss
set named $argv
if {![llength $named] && [info exists ::env(LOGIC_CASES)]} {
    set named $::env(LOGIC_CASES)
}
if {[catch {logic::select $names $named} chosen]} {
    puts stderr $chosen
    exit 1
}

# every block fitted at this corner in this run, the ILFD from its extracted core
set started [clock milliseconds]
set fitted [fit::corner]
set pump_wake [fit::pump_wake [dict get $fitted values vpreset_v] [dict get $fitted ends 150e6 icp_code]]
set fit_path [file join $bench_dir model_fit.tcl]
logic::write_fit $fit_path [dict get $fitted values] [dict get $fitted divider] $pump_wake
set fit [logic::read_fit $fit_path]
set fit_s [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "fit at %s in %.0f s: release %.0f ps, first feedback edge on ILFD edge %d, ILFD half range %.1f MHz,\
    pump at half current %.0f ns (up) and %.0f ns (down) after cp_en" \
    $corner $fit_s [expr {[dict get $fit div_release_s] * 1e12}] [dict get $fit div_first_count] \
    [expr {[dict get $fit ilfd_lock_hz] / 1e6}] [expr {[logic::wake_time [dict get $fit pump_wake_up] 0.5] * 1e9}] \
    [expr {[logic::wake_time [dict get $fit pump_wake_dn] 0.5] * 1e9}]]

proc case {name fref window args} {
    set case [dict merge $::fit [dict create name $name fref $fref window $window \
        ilfd_target [expr {round($window * [dict get $::fit ilfd_target_hz] / 16 / ($fref / 2))}] band_target $window \
        ilfd_override -1 dead 0 vco_scale 1.0 pump_sign 1 scenario 0 standby_us 0 droop_us 0 \
        limit_us 600 tstop_us 800 wall_limit_s 1200 want ""]]
    set case [dict merge $case $args]
    if {[dict get $case droop_us] == 0} {
        dict set case droop_us [dict get $case standby_us]
    }
    return $case
}

# The ILFD window of these cases reaches no further than the ILFD rows (4.70 and 4.90 GHz) on the
# target's side, because the fitted window at tt reaches a whole band step past either target,
# where no band can be short of it. The ILFD target is set to the count of one code, so that the
# calibration chooses it: among the codes whose window after that cut is at least 150 MHz wide (two
# and a half band steps), the one that holds the reference's target furthest inside, up to the
# rows' own 20 MHz, and then the widest. The bank is then scaled so that the band nearest the
# target inside the window lies short of the target and the next band outside the window.
set ilfd_row {4.70e9 4.90e9}

proc short_case {name fref window side} {
    set case [case $name $fref $window want lock limit_us 900 tstop_us 1100]
    set target [expr {32 * $fref}]
    set chosen {}
    foreach free [dict get $case ilfd_code_hz] {
        if {$side eq "low"} {
            set reach [expr {$free - [lindex $::ilfd_row 0] / 4}]
        } else {
            set reach [expr {[lindex $::ilfd_row 1] / 4 - $free}]
        }
        set lock [expr {min([dict get $case ilfd_lock_hz], $reach)}]
        set edge [expr {4 * ($side eq "low" ? $free - $lock : $free + $lock)}]
        set inside [expr {min(20e6, $side eq "low" ? $target - $edge : $edge - $target)}]
        if {8 * $lock < 150e6 || $inside <= 0} continue
        if {$chosen eq "" || $inside > [lindex $chosen 3]
                || ($inside == [lindex $chosen 3] && $lock > [lindex $chosen 1])} {
            set chosen [list $free $lock $edge $inside]
        }
    }
    if {$chosen eq ""} {
        error "logic: no ILFD code holds the target inside a window 150 MHz wide cut at the ILFD rows"
    }
    lassign $chosen free lock edge
    dict set case ilfd_lock_hz $lock
    dict set case ilfd_target [expr {round([logic::expected_count $window [expr {$free / 16.0}] $fref])}]
    set bands [lmap frequency [dict get $case vco_band_hz] kvco [dict get $case kvco_hz_v] kvco2 [dict get $case kvco2_hz_v2] {
        logic::vco_frequency $frequency $kvco $kvco2 [dict get $case vpreset_v]
    }]
    set placed [logic::short_scale $bands $target $edge $side]

    # Within the scales that keep that order, the one chosen leaves the most counts between the
    # short band and the target, between the target and the largest step of the short band's run,
    # and between the step to the pulled band beside it and the steps of a locked run.
    set band [dict get $placed band]
    set toward [expr {$side eq "low" ? 1 : -1}]
    set step_min [expr {$window >> 8}]
    set step_max [expr {$window >> 6}]
    set best {}
    for {set point 1} {$point < 64} {incr point} {
        set scale [expr {[dict get $placed low] + ([dict get $placed high] - [dict get $placed low]) * $point / 64.0}]
        set counts [dict get [expectation [dict replace $case vco_scale $scale]] band_counts]
        set short [expr {$toward * ([lindex $counts $band] - [dict get $case band_target])}]
        set step [expr {$toward * ([lindex $counts $band] - [lindex $counts [expr {$band + $toward}]])}]
        set apart [expr {max($step_min - $step, $step - $step_max)}]
        set largest 0
        for {set other [expr {$band - $toward}]} {$other >= 0 && $other < 16} {incr other [expr {-$toward}]} {
            set inner [expr {$toward * ([lindex $counts $other] - [lindex $counts [expr {$other + $toward}]])}]
            if {$inner < $step_min || $inner > $step_max} break
            set largest [expr {max($largest, $inner)}]
        }
        set score [expr {min($short, $largest - $short, $apart)}]
        if {$best eq "" || $score > [lindex $best 0]} {
            set best [list $score $scale $short $largest $step]
        }
    }
    lassign $best score scale short largest step
    puts [format "case %s: ILFD code at %.4f GHz, window edge %.4f GHz, bank scaled by %.5f, band %d %d counts short of the target, run step %d, %d counts to the pulled band" \
        $name [expr {$free / 1e9}] [expr {$edge / 1e9}] $scale $band $short $largest $step]
    if {$score < 2} {
        error "logic: no scale leaves band $band two counts clear of the target, of its run's step and of a locked run"
    }
    return [dict replace $case vco_scale $scale]
}

# codes placed around the fitted target, so that a refit keeps what the case tests
set target_hz [dict get $fit ilfd_target_hz]
set straddle_codes {}
set best_1p5_codes {}
set above_1p3_codes {}
set nearest_1p1_codes {}
for {set k 0} {$k < 8} {incr k} {
    lappend straddle_codes [expr {$target_hz * (1 + 0.05 * (3.5 - $k))}]
    lappend best_1p5_codes [expr {$target_hz * 1.015 * pow(1.018, 7 - $k)}]
    lappend above_1p3_codes [expr {$target_hz * 1.013 * pow(1.02, 7 - $k)}]
    lappend nearest_1p1_codes [expr {$target_hz * (1.011 + 0.025 * (3 - $k))}]
}
set near_codes [lreplace [dict get $fit ilfd_code_hz] 6 6 1.190e9]

# The choice of code and band is judged at 512 or 1024 cycles, and the acceptance bound at 2048,
# where 0.1 % of the target is two counts. The short bands are judged at 2048 too, because the
# narrowed window leaves the pulled band beside them within a few counts at 1024. Cases that test a sequence rather than a choice count
# over 256 cycles, the shortest window at which a locked run of bands still steps by at least one
# count. standby_1ms sleeps 100 us with C1 leaking the fitted droop of 1 ms, because the sequencer
# clock is stopped in standby and only C1 sees time. never_pulls_in reverses the bench's pump.
set cold_window [expr {$corner eq "tt" ? 1024 : 512}]
proc case_setting {name} {
    global cold_window straddle_codes best_1p5_codes above_1p3_codes nearest_1p1_codes near_codes
    switch $name {
        cold_147 {set case [case $name 147.5e6 $cold_window want lock]}
        cold_152 {set case [case $name 152.5e6 $cold_window want lock]}
        band_short_147 {set case [short_case $name 147.5e6 2048 low]}
        band_short_152 {set case [short_case $name 152.5e6 2048 high]}
        no_ilfd_code {set case [case $name 150e6 512 ilfd_code_hz $straddle_codes want cal_fail]}
        ilfd_best_1p5 {set case [case $name 150e6 1024 ilfd_code_hz $best_1p5_codes want cal_fail]}
        codes_1p3 {set case [case $name 150e6 2048 ilfd_code_hz $above_1p3_codes want cal_fail]}
        nearest_1p1 {
            set case [case $name 150e6 2048 ilfd_code_hz $nearest_1p1_codes want lock limit_us 900 tstop_us 1100]
        }
        count_stopped_one {set case [case $name 150e6 256 ilfd_code_hz $near_codes dead 32]}
        count_stopped_all {set case [case $name 150e6 256 dead 255]}
        no_band {set case [case $name 147.5e6 512 vco_scale 1.10 want band_fail]}
        never_pulls_in {set case [case $name 150e6 256 scenario 4 pump_sign -1 want lock limit_us 150]}
        loss_relock {set case [case $name 150e6 256 scenario 1]}
        standby_1ms {set case [case $name 150e6 256 scenario 2 standby_us 100 droop_us 1000]}
        reset_in_calibration {set case [case $name 150e6 256 scenario 3]}
        c1_at_0v {set case [case $name 150e6 256 ilfd_override 5]}
        refdiv_in_div_rst {set case [case $name 150e6 256 scenario 2 standby_us 20]}
        default {error "logic: case $name has no setting"}
    }
    return $case
}

set cases {}
set unbuilt {}
foreach name $chosen {
    if {[catch {case_setting $name} case]} {
        lappend unbuilt $name $case
        continue
    }
    lappend cases $case
}

set failures 0
set count 0
set broken 0
foreach {name message} $unbuilt {
    puts "case $name: not built: $message"
    incr count
    incr failures
    incr broken
}
set timings {}
set total_cpu $fit_s
foreach case $cases {
    set name [dict get $case name]
    incr count
    set dir [file join $bench_dir $name]
    file delete -force $dir
    file mkdir $dir
    set expected [expectation $case]
    set started [clock milliseconds]
    if {[catch {
        compile_host $case $dir
        set log [run_deck [deck $case $dir] [dict get $case wall_limit_s]]
    } message]} {
        puts "case $name: simulation failed: $message"
        incr failures
        incr broken
        continue
    }
    set cpu [expr {[catch {bench::cpu $log} seconds] ? 0.0 : $seconds}]
    set total_cpu [expr {$total_cpu + $cpu}]
    if {[catch {concat [logic::read_log [file join $dir host.log]] [logic::entry_records $log]} records]} {
        set misses [list $records]
    } elseif {[catch {judge $case $expected $records} misses]} {
        set misses [list "check failed: $misses"]
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set detail "expected [dict get $expected outcome]"
    foreach {what address} {code 3 band 2} {
        if {[dict exists $expected $what] && ![catch {logic::register $records end $address} value]} {
            append detail ", $what $value (model [dict get $expected $what])"
        }
    }
    if {![catch {logic::lock_time $records} lock]} {append detail ", lock [format %.2f [expr {$lock / 1000.0}]] us"}
    if {![catch {logic::entry_errors $records} errors]} {
        append detail ", entry [join [lmap error $errors {format %+.2f $error}] /] ns"
    }
    if {[dict exists $timings $name]} {
        lassign [dict get $timings $name] what value
        append detail ", $what [format %.2f $value] us"
    }
    if {[llength $misses]} {
        incr failures
        puts [format "case %-22s miss  %s, cpu %.0f s, wall %.0f s" $name $detail $cpu $wall]
        foreach miss $misses {
            puts "    $miss"
        }
    } else {
        puts [format "case %-22s pass  %s, cpu %.0f s, wall %.0f s" $name $detail $cpu $wall]
    }
}

puts [format "fit_s = %.1f" $fit_s]
puts [format "cpu_s = %.1f" $total_cpu]
puts "failures = $failures"
puts "cases = $count"
if {$broken} {
    exit 1
}
if {[llength $named] && $failures} {
    puts "logic: $failures of $count cases failed"
    exit 1
}
