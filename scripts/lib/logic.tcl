# rules of shelq_ctrl restated for the logic bench, and readers for its event log
package provide shelq::logic 1.0
package require shelq::fit

namespace eval logic {}

proc logic::number {value what} {
    if {![string is double -strict $value]} {
        error "logic: $what is not a number: '$value'"
    }
    return $value
}

# The fitted values file with the divider deck's release delay and first feedback count, and the
# pump's wake after cp_en, added to what fit::write_values writes
proc logic::write_fit {path values divider pump_wake} {
    fit::write_values $path $values
    set out [open $path a]
    foreach {key name} {div_release_s release_s div_first_count first_count} {
        if {![dict exists $divider $name]} {
            close $out
            error "logic: the divider fit has no $name"
        }
        puts $out [list $key [dict get $divider $name]]
    }
    foreach side {up dn} {
        if {![dict exists $pump_wake $side]} {
            close $out
            error "logic: the pump wake has no $side gains"
        }
        puts $out [list pump_wake_$side [dict get $pump_wake $side]]
    }
    close $out
}

proc logic::read_fit {path} {
    set fit [fit::read_values $path]
    foreach key {div_release_s div_first_count} {
        if {![dict exists $fit $key]} {
            error "logic: $path has no $key"
        }
        logic::number [dict get $fit $key] $key
    }
    set count [dict get $fit div_first_count]
    if {![string is integer -strict $count] || $count < 1} {
        error "logic: div_first_count in $path is not a positive count: $count"
    }
    if {[dict get $fit div_release_s] <= 0} {
        error "logic: div_release_s in $path is not positive"
    }
    foreach side {up dn} {
        set key pump_wake_$side
        if {![dict exists $fit $key]} {
            error "logic: $path has no $key"
        }
        set points [dict get $fit $key]
        if {[llength $points] < 4 || [llength $points] % 2} {
            error "logic: $key in $path is not two or more time and gain pairs"
        }
        set previous -Inf
        foreach {time gain} $points {
            logic::number $time "$key time"
            logic::number $gain "$key gain"
            if {$time <= $previous} {
                error "logic: $key in $path has times that do not increase"
            }
            set previous $time
        }
        if {abs($gain - 1.0) > 0.01} {
            error "logic: $key in $path ends at a gain of $gain, not within 1 % of 1"
        }
    }
    return $fit
}

# first time at which a wake's gain reaches a level, on its straight lines
proc logic::wake_time {points level} {
    set previous {}
    foreach {time gain} $points {
        logic::number $time "wake time"
        logic::number $gain "wake gain"
        if {$gain >= $level} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous t0 g0
            return [expr {$t0 + ($time - $t0) * ($level - $g0) / ($gain - $g0)}]
        }
        set previous [list $time $gain]
    }
    error "logic: the wake never reaches a gain of $level"
}

# count of a clock at freq over window cycles of the reference /2
proc logic::expected_count {window freq fref} {
    logic::number $window window
    logic::number $freq frequency
    logic::number $fref reference
    if {$fref <= 0 || $window <= 0} {
        error "logic: window and reference must be positive"
    }
    return [expr {$window * $freq / ($fref / 2.0)}]
}

# the code whose count is nearest the target wins if within 1.2 %, the lower code on a tie;
# an empty count is a code that timed out
proc logic::choose_code {counts target} {
    logic::number $target target
    set best {}
    set best_error {}
    set code 0
    foreach count $counts {
        if {$count ne ""} {
            set error [expr {abs([logic::number $count "count of code $code"] - $target)}]
            if {$best eq "" || $error < $best_error} {
                set best $code
                set best_error $error
            }
        }
        incr code
    }
    if {$best eq "" || 1000 * $best_error > 12 * $target} {
        error "logic: no ILFD code within 1.2 %"
    }
    return $best
}

# a set bank bit adds capacitance, so bands where the ILFD is locked form a run whose counts fall
# by half to twice the nominal 0.8 % a band. The first run that brackets the target gives its band
# nearest the target. Without a bracket, the end band of a run nearest the target wins when the target
# lies beyond it by at most the largest step within that run, the earlier run on a tie.
proc logic::choose_band {counts target window} {
    logic::number $target target
    logic::number $window window
    set low [expr {int($window) >> 8}]
    set high [expr {int($window) >> 6}]
    set runs {}
    set run {}
    set previous {}
    set band 0
    foreach count $counts {
        if {$count eq ""} {
            lappend runs $run
            set run {}
            set previous {}
            incr band
            continue
        }
        logic::number $count "count of band $band"
        if {$previous ne "" && $previous - $count >= $low && $previous - $count <= $high} {
            lappend run $band $count
        } else {
            lappend runs $run
            set run [list $band $count]
        }
        set previous $count
        incr band
    }
    lappend runs $run

    # a bracket anywhere wins
    foreach run $runs {
        if {[llength $run] < 4} continue
        set values [dict values $run]
        if {[lindex $values end] <= $target && $target <= [lindex $values 0]} {
            set chosen {}
            foreach {band count} $run {
                set error [expr {abs($count - $target)}]
                if {$chosen eq "" || $error < $chosen_error} {
                    set chosen $band
                    set chosen_error $error
                }
            }
            return $chosen
        }
    }

    # end bands within the run's largest step
    set chosen {}
    foreach run $runs {
        if {[llength $run] < 4} continue
        set bands [dict keys $run]
        set values [dict values $run]
        set step 0
        foreach upper [lrange $values 0 end-1] lower [lrange $values 1 end] {
            set step [expr {max($step, $upper - $lower)}]
        }
        if {$target > [lindex $values 0]} {
            set band [lindex $bands 0]
            set error [expr {$target - [lindex $values 0]}]
        } else {
            set band [lindex $bands end]
            set error [expr {[lindex $values end] - $target}]
        }
        if {$error <= $step && ($chosen eq "" || $error < $chosen_error)} {
            set chosen $band
            set chosen_error $error
        }
    }
    if {$chosen ne ""} {
        return $chosen
    }
    error "logic: no locked run of bands brackets the target"
}

# Scale of the VCO bank that leaves the band nearest the target inside the ILFD window on the
# near side of the target, with the next band outside the window. bands are the VCO frequencies
# at the preset from the highest, edge is the window's edge on the target's side in VCO terms,
# and side is low or high. The two bands around the gap between the target and the edge are
# moved so that each clears it by the same margin, at the pair that moves the bank least; the
# scales at which either of them just reaches the gap bound the pair's range.
proc logic::short_scale {bands target edge side} {
    logic::number $target target
    logic::number $edge "window edge"
    if {$side ni {low high}} {
        error "logic: side '$side' is neither low nor high"
    }
    if {[llength $bands] < 2} {
        error "logic: [llength $bands] bands, at least 2 are needed"
    }
    set band 0
    foreach frequency $bands {
        logic::number $frequency "frequency of band $band"
        if {$band && $frequency >= $previous} {
            error "logic: band $band does not lie below band [expr {$band - 1}]"
        }
        set previous $frequency
        incr band
    }
    set gap [expr {abs($target - $edge)}]
    set best {}
    for {set band 0} {$band + 1 < [llength $bands]} {incr band} {
        set upper [lindex $bands $band]
        set lower [lindex $bands $band+1]
        set scale [expr {($target + $edge) / ($upper + $lower)}]
        set margin [expr {(($upper - $lower) * $scale - $gap) / 2}]
        if {$margin <= 0} continue
        if {$best eq "" || abs($scale - 1) < abs([dict get $best scale] - 1)} {
            set near [expr {$side eq "low" ? $band : $band + 1}]
            set best [dict create scale $scale band $near margin $margin \
                low [expr {max($target, $edge) / $upper}] high [expr {min($target, $edge) / $lower}]]
        }
    }
    if {$best eq ""} {
        error "logic: no pair of bands spans the [format %.3g $gap] Hz between the target and the window edge"
    }
    return $best
}

# VCO frequency of a band at a control voltage, from its fit at v0
proc logic::vco_frequency {band_hz kvco kvco2 vctrl {v0 0.85}} {
    foreach {value what} [list $band_hz "band frequency" $kvco Kvco $kvco2 "Kvco slope" $vctrl vctrl $v0 v0] {
        logic::number $value $what
    }
    return [fit::curve_frequency [dict create f0 $band_hz v0 $v0 kvco $kvco kvco2 $kvco2] $vctrl]
}

# mean ILFD output for an input already divided by the ratio: locked within lock_hz of free,
# pulled by Adler's beat outside, and free beyond reach locking ranges as in the model
proc logic::ilfd_output {input free lock_hz {reach 8}} {
    foreach {value what} [list $input input $free "free frequency" $lock_hz "locking range" $reach reach] {
        logic::number $value $what
    }
    if {$lock_hz <= 0} {
        error "logic: the locking range must be positive"
    }
    set offset [expr {$input - $free}]
    if {abs($offset) <= $lock_hz} {
        return $input
    }
    if {abs($offset) > $reach * $lock_hz} {
        return $free
    }
    set beat [expr {sqrt($offset * $offset - $lock_hz * $lock_hz)}]
    return [expr {$offset > 0 ? $input - $beat : $input + $beat}]
}

# time in ns from the pump enable to lost_lock, for a loop that never locked in between
proc logic::loss_time {records {after 0}} {
    lassign [logic::enable_and_status $records lost_lock lost_lock $after] enabled lost
    set locked [logic::status_time $records locked $enabled]
    if {$locked ne "" && $locked <= $lost} {
        error "logic: locked at $locked ns, before lost_lock at $lost ns"
    }
    return [expr {$lost - $enabled}]
}

# the host's event log: one record a line, a known kind and the fields that kind needs
proc logic::read_log {path} {
    if {![file exists $path]} {
        error "logic: no event log $path"
    }
    set fields {
        scenario 7 reset_released 1 reset_asserted 1 write 3 controls 6 status 3 state 2
        count 5 register 4 clk_in_div_rst 1 clk_in_standby 1 done 1 disturb 1 wake 1
        controls_in_reset 5 entry 2
    }
    set in [open $path]
    set text [read $in]
    close $in
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} length]} {
            error "logic: line $number of $path is garbled: $line"
        }
        set kind [lindex $line 0]
        if {![dict exists $fields $kind] || $length != [dict get $fields $kind] + 1} {
            error "logic: line $number of $path is garbled: $line"
        }
        lappend records [lrange $line 0 end]
    }
    if {![llength $records]} {
        error "logic: event log $path is empty"
    }
    return $records
}

proc logic::records {records kind} {
    set found {}
    foreach record $records {
        if {[lindex $record 0] eq $kind} {
            lappend found [lrange $record 1 end]
        }
    }
    return $found
}

# counts of one kind (ilfd or band) in the order they finished, empty for a timeout
proc logic::counts {records kind {after 0}} {
    set counts {}
    foreach record [logic::records $records count] {
        lassign $record what item count valid time
        if {$what ne $kind || $time < $after} continue
        lappend counts [expr {$valid ? $count : ""}]
    }
    return $counts
}

# a control bit by name from a controls record
proc logic::control {record name} {
    set bits [lindex $record 3]
    set names {standby tg_en preset_en cp_en div_rst vco_en inj_bias_en}
    set index [lsearch -exact $names $name]
    if {$index < 0 || [string length $bits] != 7 || ![regexp {^[01]+$} $bits]} {
        error "logic: no control $name in '$record'"
    }
    return [string index $bits $index]
}

# time of the first controls record at or after a time with a control at a level
proc logic::control_time {records name level {after 0}} {
    foreach record [logic::records $records controls] {
        set time [logic::number [lindex $record end] time]
        if {$time >= $after && [logic::control $record $name] == $level} {
            return $time
        }
    }
    return ""
}

# status bits lost_lock band_fail cal_fail cal_done locked, and vctrl in its window
proc logic::status_time {records bit {after 0}} {
    set names {lost_lock band_fail cal_fail cal_done locked}
    set index [lsearch -exact $names $bit]
    if {$index < 0} {
        error "logic: no status bit $bit"
    }
    foreach record [logic::records $records status] {
        lassign $record bits vctrl_ok time
        if {[string length $bits] != 5} {
            error "logic: garbled status '$record'"
        }
        if {$time >= $after && [string index $bits $index] eq "1"} {
            return $time
        }
    }
    return ""
}

# The first release of the dividers with the pump enabled after a time, where the loop closes,
# in ns or empty. The pump may be enabled ahead of the release.
proc logic::close_time {records {after 0}} {
    foreach record [logic::records $records controls] {
        set time [logic::number [lindex $record end] time]
        if {$time >= $after && [logic::control $record cp_en] && ![logic::control $record div_rst]} {
            return $time
        }
    }
    return ""
}

# the loop closing after a time and the first status bit set after it, both in ns
proc logic::enable_and_status {records bit what {after 0}} {
    set enabled [logic::close_time $records $after]
    if {$enabled eq ""} {
        error "logic: the loop was never closed after $after ns"
    }
    set time [logic::status_time $records $bit $enabled]
    if {$time eq ""} {
        error "logic: no $what after the loop closed at $enabled ns"
    }
    return [list $enabled $time]
}

# time from the loop closing to lock, for the first lock after a time, for the first lock after a time
proc logic::lock_time {records {after 0}} {
    lassign [logic::enable_and_status $records locked lock $after] enabled locked
    return [expr {$locked - $enabled}]
}

# register value at the last dump with a tag
proc logic::register {records tag address} {
    set value ""
    foreach record [logic::records $records register] {
        lassign $record what where data
        if {$what eq $tag && $where == $address} {
            set value $data
        }
    }
    if {$value eq ""} {
        error "logic: no register $address in dump $tag"
    }
    return $value
}

# time in ns that a control was asserted, from a time to the end of the log
proc logic::held_time {records name {after 0}} {
    set end [lindex [logic::records $records done] end 0]
    if {$end eq ""} {
        error "logic: the log has no end"
    }
    set total 0.0
    set since {}
    set level 0
    foreach record [logic::records $records controls] {
        set time [logic::number [lindex $record end] time]
        set now [logic::control $record $name]
        if {$time < $after} {
            set level $now
            continue
        }
        if {$since eq "" && $level} {
            set since $after
        }
        if {$now && !$level} {
            set since $time
        } elseif {!$now && $level} {
            set total [expr {$total + $time - $since}]
        }
        set level $now
    }
    if {$level} {
        if {$since eq ""} {
            set since $after
        }
        set total [expr {$total + $end - $since}]
    }
    return $total
}

# entry records in ns from the event table that eprint entry_ref entry_fb leaves in an ngspice log,
# one for each rising edge
proc logic::entry_records {log} {
    set records {}
    set previous {}
    set rows 0
    foreach line [split $log \n] {
        if {![regexp {^\s*([-+0-9.eE]+)\s+([01U])[srzu]\s+([01U])[srzu]\s*$} $line -> time reference feedback]} continue
        logic::number $time "event time"
        incr rows
        foreach which {reference feedback} now [list $reference $feedback] before [list [lindex $previous 0] [lindex $previous 1]] {
            if {$now eq "1" && $before ne "" && $before ne "1"} {
                lappend records [list entry $which [format %.3f [expr {$time * 1e9}]]]
            }
        }
        set previous [list $reference $feedback]
    }
    if {!$rows} {
        error "logic: no event table of entry_ref and entry_fb in the log"
    }
    return $records
}

# feedback edge minus reference edge in ns at each pump enable, positive when the feedback lags
proc logic::entry_errors {records} {
    set edges {reference {} feedback {}}
    foreach record [logic::records $records entry] {
        lassign $record which time
        if {![dict exists $edges $which]} {
            error "logic: entry edge '$which' is neither reference nor feedback"
        }
        dict lappend edges $which [logic::number $time "entry time"]
    }
    set references [dict get $edges reference]
    set feedbacks [dict get $edges feedback]
    if {![llength $references] || [llength $references] != [llength $feedbacks]} {
        error "logic: [llength $references] reference and [llength $feedbacks] feedback edges at lock entry"
    }
    return [lmap reference $references feedback $feedbacks {expr {$feedback - $reference}}]
}

# cases to run, in the bench's order; a name the bench does not hold fails rather than running nothing
proc logic::select {names wanted} {
    if {![llength $wanted]} {
        return $names
    }
    foreach name $wanted {
        if {[lsearch -exact $names $name] < 0} {
            error "logic: no case $name"
        }
    }
    set chosen {}
    foreach name $names {
        if {[lsearch -exact $wanted $name] >= 0} {
            lappend chosen $name
        }
    }
    return $chosen
}

# C1's leak in amperes that takes in standby_us what the fitted droop over 1 ms takes in droop_us,
# so that a shortened standby wakes at the same control voltage
proc logic::leak_current {droop_v c1_f {standby_us 1000} {droop_us 1000}} {
    foreach {value what} [list $droop_v droop $c1_f C1 $standby_us "standby time" $droop_us "droop time"] {
        logic::number $value $what
    }
    if {$standby_us <= 0 || $droop_us < 0 || $c1_f <= 0} {
        error "logic: standby time and C1 must be positive"
    }
    return [expr {$c1_f * $droop_v * $droop_us / 1000.0 / ($standby_us * 1e-6)}]
}

# the logic's ILFD counts against the model's, empty for a code whose count timed out
proc logic::count_misses {counts model {slack 2}} {
    if {[llength $counts] != [llength $model]} {
        error "logic: [llength $counts] counts against [llength $model] from the model"
    }
    set misses {}
    set code 0
    foreach count $counts expected $model {
        if {$count ne ""} {
            logic::number $count "count of code $code"
        }
        if {$expected ne ""} {
            logic::number $expected "model count of code $code"
        }
        if {$expected eq "" && $count ne ""} {
            lappend misses "ILFD code $code counted $count with its clock stopped"
        } elseif {$expected ne "" && $count eq ""} {
            lappend misses "ILFD code $code timed out, model $expected"
        } elseif {$count ne "" && abs($count - $expected) > $slack} {
            lappend misses "ILFD code $code counted $count, model $expected"
        }
        incr code
    }
    return $misses
}
