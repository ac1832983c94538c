package provide shelq::model 1.0
package require shelq::bench
package require shelq::measure
package require shelq::pump

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pi [expr {acos(-1.0)}]
}

# first-cut loop parameters
proc model::defaults {} {
    return [dict create \
        icp 260e-6 \
        icp_up {} \
        icp_dn {} \
        pump_excess 0.0 \
        pump_tau 0.0 \
        pump_wake_up {} \
        pump_wake_dn {} \
        pump_enable 0.0 \
        kvco 87e6 \
        kvco2 0.0 \
        f0 4.8e9 \
        v0 0.85 \
        r 17e3 \
        rtg 0.0 \
        c1 12e-12 \
        c2 0.8e-12 \
        n 32 \
        ilfd_ratio 4 \
        ilfd_free 1.2e9 \
        ilfd_lock 48e6 \
        fref 150e6 \
        pfd_reset 200e-12 \
        pfd_delay {} \
        gate_delay 10e-12 \
        bridge_delay 1e-12 \
        div_delay 100e-12 \
        pump_edge 20e-12 \
        vpreset 0.85 \
        vcap {} \
        step 1e-9 \
        tstop 1.5e-6 \
        steps_per_cycle 50]
}

# osdi files made by make model
proc model::osdi {name} {
    variable root
    set path [file join $root build model $name.osdi]
    if {![file exists $path]} {
        error "model: $path is missing, run make model"
    }
    return $path
}

# Without a fitted value, the detector's sampling delay is taken as half a reference
# period, the delay of a zero-order hold at the reference rate.
proc model::sampling_delay {params} {
    if {[dict exists $params sampling_delay]} {
        return [dict get $params sampling_delay]
    }
    return [expr {0.5 / [dict get $params fref]}]
}

# The /8 starts one count in, so its first rising edge follows the ILFD's eighth
# rising crossing (a quarter cycle in). The reference is placed the initial step ahead.
proc model::first_reference {params} {
    dict with params {}
    set ilfd_period [expr {$ilfd_ratio / $f0}]
    set feedback [expr {7.25 * $ilfd_period + $div_delay}]
    return [expr {$feedback - $step}]
}

proc model::loop_deck {params dir} {
    set params [dict merge [model::defaults] $params]
    dict with params {}
    file mkdir $dir

    set tref [format %.9g [expr {1.0 / $fref}]]
    set maxstep [format %.6g [expr {1.0 / ($f0 * $steps_per_cycle)}]]
    set first [format %.9g [model::first_reference $params]]
    # a 2 ps reference edge keeps the bridge's detection lag well under one time step
    set edge 2e-12
    set high [format %.9g [expr {$tref / 2 - $edge}]]
    # the flop's reset acts after its reset delay and then its fall delay
    set and_delay [format %.6g [expr {$pfd_reset - 2 * $gate_delay}]]
    if {$pfd_delay eq ""} {
        set pfd_delay $gate_delay
    }
    set clock_delay [format %.6g [expr {max($pfd_delay - $gate_delay, 1e-15)}]]
    if {$and_delay <= 0} {
        error "model: reset overlap $pfd_reset s is shorter than two gate delays"
    }
    if {$icp_up eq ""} {
        set icp_up $icp
    }
    if {$icp_dn eq ""} {
        set icp_dn $icp
    }
    if {$vcap eq ""} {
        set vcap $vpreset
    }
    set divide [expr {round($n / $ilfd_ratio)}]
    set ilfd_amp 0.8

    # the analysis runs from the control block, so that batch mode runs it once
    set text "* shelq behavioural loop\n"
    append text ".control\n"
    foreach name {vco lpf ilfd} {
        append text "pre_osdi [model::osdi $name]\n"
    }
    append text "set wr_vecnames\nset wr_singlescale\n"
    append text "save v(ref_a) v(fb_a) v(vctrl)\n"
    append text "tran $maxstep $tstop 0 $maxstep uic\n"
    append text "wrdata loop_model.dat v(ref_a) v(fb_a) v(vctrl)\n"
    append text ".endc\n\n"

    append text "* reference\n"
    append text "vref ref 0 pulse(0 1.8 $first $edge $edge $high $tref)\n"
    append text "aref \[ref\] \[ref_d\] threshold\n"
    append text ".model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=$bridge_delay fall_delay=$bridge_delay)\n\n"

    append text "* oscillator and dividers\n"
    append text "ven vco_en 0 1.8\n"
    append text "nvco vctrl vco_en vco_p vco_n vco_fit\n"
    append text ".model vco_fit vco f0=$f0 v0=$v0 kvco=$kvco kvco2=$kvco2 amp=$ilfd_amp\n"
    append text "nilfd vco_p vco_n ilfd_p ilfd_n ilfd_fit\n"
    append text ".model ilfd_fit ilfd ffree=$ilfd_free flock=$ilfd_lock ratio=$ilfd_ratio ainj=$ilfd_amp\n"
    append text "ailfd \[ilfd_p\] \[ilfd_d\] threshold\n"
    append text "adiv ilfd_d fb_d divider\n"
    append text ".model divider d_fdiv(div_factor=$divide high_cycles=[expr {$divide / 2}] i_count=1\n"
    append text "+ rise_delay=$div_delay fall_delay=$div_delay)\n\n"

    append text "* tristate detector\n"
    append text "ahigh high pullup\n"
    append text ".model pullup d_pullup(load=1f)\n"
    append text "aup high ref_d NULL reset up NULL flop\n"
    append text "adn high fb_d NULL reset dn NULL flop\n"
    append text "areset \[up dn\] reset reset_gate\n"
    append text ".model flop d_dff(clk_delay=$clock_delay set_delay=$gate_delay reset_delay=$gate_delay\n"
    append text "+ rise_delay=$gate_delay fall_delay=$gate_delay ic=0)\n"
    append text ".model reset_gate d_and(rise_delay=$and_delay fall_delay=$gate_delay)\n\n"

    append text "* pump and filter\n"
    append text "apump \[up dn ref_d fb_d\] \[up_a dn_a ref_a fb_a\] switch\n"
    append text ".model switch dac_bridge(out_low=0 out_high=1 t_rise=$pump_edge t_fall=$pump_edge)\n"
    set up_gain ""
    set dn_gain ""
    if {$pump_wake_up ne "" || $pump_wake_dn ne ""} {
        set up_gain " * v(up_gain)"
        set dn_gain " * v(dn_gain)"
    }
    if {$pump_excess > 0} {
        # each switch's excess current decays with pump_tau after it turns on
        set lag [format %.6g [expr {$pump_tau / 1e3}]]
        append text "rup_lag up_a up_lag 1k\ncup_lag up_lag 0 $lag\n"
        append text "rdn_lag dn_a dn_lag 1k\ncdn_lag dn_lag 0 $lag\n"
        append text "bup 0 vctrl i = $icp_up * v(up_a) * (1 + $pump_excess * max(v(up_a) - v(up_lag), 0))$up_gain\n"
        append text "bdn vctrl 0 i = $icp_dn * v(dn_a) * (1 + $pump_excess * max(v(dn_a) - v(dn_lag), 0))$dn_gain\n"
    } elseif {$up_gain ne ""} {
        append text "bup 0 vctrl i = $icp_up * v(up_a)$up_gain\n"
        append text "bdn vctrl 0 i = $icp_dn * v(dn_a)$dn_gain\n"
    } else {
        append text "gup 0 vctrl up_a 0 $icp_up\n"
        append text "gdn vctrl 0 dn_a 0 $icp_dn\n"
    }
    if {$up_gain ne ""} {
        # cp_en rises at pump_enable in the deck's time
        if {$pump_enable < 0} {
            error "model: the pump is enabled [format %.3g [expr {-$pump_enable}]] s before the deck starts"
        }
        set rise [expr {$pump_enable > 0 ? [list 0 0 [format %.9g $pump_enable] 0] : {0 0}}]
        append text "vcp_en cp_en 0 pwl($rise [format %.9g [expr {$pump_enable + $pump_edge}]] 1)\n"
        append text [pump::wake_lines cp_en 0.5 $pump_wake_up $pump_wake_dn]
    }
    append text "nlpf vctrl cap 0 lpf_fit\n"
    append text ".model lpf_fit lpf r=$r rtg=$rtg c1=$c1 c2=$c2\n\n"

    append text "* preset state\n"
    append text ".ic v(vctrl)=$vpreset v(cap)=$vcap\n\n"

    append text ".options method=trap\n"
    # the end value is taken one step early, because the last time point can fall short of tstop
    append text ".meas tran vctrl_end find v(vctrl) at=[format %.9g [expr {$tstop - $maxstep}]]\n"
    append text ".end\n"

    set path [file join $dir loop_model.sp]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# reference edges and the phase error at each, feedback edge minus reference edge
proc model::phase_errors {data} {
    set times [dict get $data time]
    set reference [measure::crossings $times [dict get $data v(ref_a)] 0.5 rise]
    set feedback [measure::crossings $times [dict get $data v(fb_a)] 0.5 rise]
    set errors [measure::phase_errors $reference $feedback]
    if {[llength $errors] != [llength $reference]} {
        error "model: [llength $reference] reference edges but [llength $errors] paired feedback edges"
    }
    return [list $reference $errors]
}

# run the behavioural loop and return its edges, phase errors, final vctrl and CPU time
proc model::run_loop {params dir} {
    set params [dict merge [model::defaults] $params]
    set deck [model::loop_deck $params $dir]
    set log [bench::ngspice $deck]
    set data [measure::read_wrdata [file join $dir loop_model.dat]]
    lassign [model::phase_errors $data] reference errors
    return [dict create \
        reference $reference \
        errors $errors \
        vctrl_end [bench::meas $log vctrl_end] \
        cpu_s [bench::cpu $log]]
}

# phase error at the reference edge nearest each time, and the peak-to-peak of the last cycles
proc model::settling {result {times {0.2e-6 0.5e-6 1.0e-6}} {last 20}} {
    set reference [dict get $result reference]
    set errors [dict get $result errors]
    set figures [dict create]
    foreach time $times {
        set best 0
        for {set k 1} {$k < [llength $reference]} {incr k} {
            if {abs([lindex $reference $k] - $time) < abs([lindex $reference $best] - $time)} {
                set best $k
            }
        }
        dict set figures error_at_$time [lindex $errors $best]
    }
    dict set figures peak_to_peak [measure::peak_to_peak [measure::settled $errors $last]]
    return $figures
}

# Time of the reference edge from which every later error stays within the tolerance. The
# settled stretch must hold at least hold cycles, so that a run cut short is never read as settled.
proc model::settle_time {reference errors tolerance {hold 30}} {
    set reference [measure::increasing $reference reference]
    set errors [measure::numbers $errors errors]
    set tolerance [measure::number $tolerance tolerance]
    if {[llength $reference] != [llength $errors]} {
        error "model: [llength $reference] reference edges against [llength $errors] errors"
    }
    if {$tolerance <= 0} {
        error "model: tolerance must be positive"
    }
    set first [llength $errors]
    for {set k [expr {[llength $errors] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) > $tolerance} {
            break
        }
        set first $k
    }
    if {[llength $errors] - $first < $hold} {
        error "model: the error stays within [format %.3g $tolerance] s for only\
            [expr {[llength $errors] - $first}] of the $hold cycles needed"
    }
    return [lindex $reference $first]
}

# Relock from standby. The deck starts with C1 and vctrl drooped, the first compared reference
# edge lead seconds after the divider release and the feedback initial_error behind it. With a
# pump wake in params, cp_en rises pump_lead seconds ahead of the release. relock_s is measured
# from the release, and is empty when the run ends unsettled.
proc model::relock {params dir initial_error tolerance lead {pump_lead 0.0}} {
    set params [dict merge [model::defaults] $params [dict create step $initial_error]]
    set release [expr {[model::first_reference $params] - $lead}]
    dict set params pump_enable [expr {$release - $pump_lead}]
    set result [model::run_loop $params $dir]
    dict set result relock_s {}
    if {![catch {model::settle_time [dict get $result reference] [dict get $result errors] $tolerance} settled]} {
        dict set result relock_s [expr {$settled - $release}]
    } elseif {![string match "model: the error stays within*" $settled]} {
        error $settled
    }
    return $result
}

# largest difference of two phase-error sequences, as a share of the initial step in percent
proc model::step_mismatch {model transistors {step {}}} {
    set count [expr {min([llength $model], [llength $transistors])}]
    if {$count == 0} {
        error "model: no common reference cycles to compare"
    }
    if {$step eq ""} {
        set step [lindex $transistors 0]
    }
    if {$step == 0} {
        error "model: the initial step is zero"
    }
    set worst 0.0
    for {set k 0} {$k < $count} {incr k} {
        set difference [expr {abs([lindex $model $k] - [lindex $transistors $k])}]
        set worst [expr {max($worst, $difference)}]
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# open-loop gain of the third-order pump loop at f, as {magnitude phase_rad}
proc model::open_loop {params f} {
    variable pi
    dict with params {}
    set delay [model::sampling_delay $params]
    set w [expr {2 * $pi * $f}]
    set resistance [expr {$r + $rtg}]
    set series [expr {$c1 * $c2 / ($c1 + $c2)}]

    # Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), with the pump and VCO gains over N s
    set zero [expr {$w * $resistance * $c1}]
    set pole [expr {$w * $resistance * $series}]
    # pump slope gain near lock, and the vco gain at the operating point on the curve
    set gain [expr {[info exists icp_slope] && $icp_slope ne "" ? $icp_slope : $icp}]
    set kv [expr {$kvco + 2 * $kvco2 * ($vpreset - $v0)}]
    set magnitude [expr {$gain * $kv / $n * hypot(1.0, $zero) \
        / ($w * $w * ($c1 + $c2) * hypot(1.0, $pole))}]
    set phase [expr {-$pi + atan($zero) - atan($pole) - $w * $delay}]
    return [list $magnitude $phase]
}

proc model::open_magnitude {params f} {
    return [lindex [model::open_loop $params $f] 0]
}

# closed-loop magnitude G/(1+G), whose low-frequency value is one
proc model::closed_loop {params f} {
    lassign [model::open_loop $params $f] magnitude phase
    set re [expr {$magnitude * cos($phase)}]
    set im [expr {$magnitude * sin($phase)}]
    return [expr {$magnitude / hypot(1.0 + $re, $im)}]
}

# bisect f between low and high for the level crossing of a monotonic stretch
proc model::bisect {command low high level} {
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {([{*}$command $middle] - $level) * ([{*}$command $low] - $level) > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# crossover, phase margin and closed-loop -3 dB frequency on a log grid
proc model::loop_figures {params} {
    variable pi
    set params [dict merge [model::defaults] $params]
    set points_per_decade 200
    set start 1e3
    set decades 6

    set crossover {}
    set bandwidth {}
    set previous_f $start
    set previous_open [model::open_magnitude $params $start]
    set previous_closed [model::closed_loop $params $start]
    set peak $previous_closed
    for {set i 1} {$i <= $points_per_decade * $decades} {incr i} {
        set f [expr {$start * pow(10.0, double($i) / $points_per_decade)}]
        set open [model::open_magnitude $params $f]
        set closed [model::closed_loop $params $f]
        set peak [expr {max($peak, $closed)}]
        if {$crossover eq "" && $previous_open >= 1.0 && $open < 1.0} {
            set crossover [model::bisect [list model::open_magnitude $params] $previous_f $f 1.0]
        }
        if {$bandwidth eq "" && $previous_closed >= sqrt(0.5) && $closed < sqrt(0.5)} {
            set bandwidth [model::bisect [list model::closed_loop $params] $previous_f $f [expr {sqrt(0.5)}]]
        }
        set previous_f $f
        set previous_open $open
        set previous_closed $closed
    }
    if {$crossover eq "" || $bandwidth eq ""} {
        error "model: the loop has no crossover or no -3 dB point between 1 kHz and 1 GHz"
    }

    set phase [lindex [model::open_loop $params $crossover] 1]
    set margin [expr {180.0 + $phase * 180.0 / $pi}]
    return [dict create \
        crossover_mhz [expr {$crossover / 1e6}] \
        bandwidth_mhz [expr {$bandwidth / 1e6}] \
        phase_margin_deg $margin \
        peaking_db [expr {20.0 * log10($peak)}]]
}

# clk edges from the wake write to the fall of standby, the divider release and the pump enable,
# from the line of tests/cases/wake_sequence_tb.sv
proc model::parse_wake_edges {text} {
    set lines [regexp -all -inline -line {^wake_edges .*$} $text]
    if {[llength $lines] != 1} {
        error "model: [llength $lines] wake_edges lines in the logic's wake run, one expected"
    }
    set line [lindex $lines 0]
    if {![regexp {^wake_edges wake_cycles (\d+) standby (-?\d+) release (-?\d+) pump (-?\d+)$} $line \
            -> cycles standby release pump]} {
        error "model: unparsed wake run line: $line"
    }
    foreach name {standby release pump} {
        if {[set $name] < 1} {
            error "model: $name never changed after the wake write"
        }
    }
    return [dict create wake_cycles $cycles standby $standby release $release pump $pump]
}

# the wake from standby in shelq_ctrl itself, in Icarus
proc model::wake_edges {dir} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "model: $tool is not installed"
        }
    }
    file mkdir $dir
    set image [file join $dir wake_sequence.vvp]
    set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
    set testbench [file join $root tests cases wake_sequence_tb.sv]
    file delete $image
    if {[catch {exec iverilog -g2012 -I [file join $root rtl] -o $image $testbench {*}$rtl 2>@1} message]
            || ![file exists $image]} {
        error "model: iverilog failed on the wake run: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        error "model: vvp failed on the wake run: $text"
    }
    return [model::parse_wake_edges $text]
}
