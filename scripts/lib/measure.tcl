package provide shelq::measure 1.0

namespace eval measure {}

# input checks

proc measure::number {value what} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
        error "measure: $what is not a finite number: \"$value\""
    }
    return $number
}

proc measure::numbers {values what} {
    if {[catch {llength $values}]} {
        error "measure: $what is not a list"
    }
    set index 0
    set result {}
    foreach value $values {
        lappend result [measure::number $value "$what element $index"]
        incr index
    }
    return $result
}

proc measure::increasing {edges what} {
    set edges [measure::numbers $edges $what]
    if {[llength $edges] < 2} {
        error "measure: $what has [llength $edges] edges, at least 2 are needed"
    }
    set previous [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        if {$edge <= $previous} {
            error "measure: $what times are not increasing at $edge"
        }
        set previous $edge
    }
    return $edges
}

# ngspice wrdata with wr_vecnames and wr_singlescale

proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        error "measure: no wrdata file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend rows $line
        }
    }
    if {[llength $rows] == 0} {
        error "measure: wrdata file $path is empty"
    }

    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: wrdata file $path has no header line"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "measure: wrdata file $path repeats a vector name: $names"
    }
    if {[llength $rows] < 3} {
        error "measure: wrdata file $path has fewer than two rows"
    }

    set columns [lmap name $names {list}]
    set width [llength $names]
    set number 1
    foreach line [lrange $rows 1 end] {
        incr number
        if {[catch {llength $line} count]} {
            error "measure: wrdata file $path line $number is not a row of numbers"
        }
        if {$count != $width} {
            error "measure: wrdata file $path line $number has $count cells, the header has $width"
        }
        set column 0
        foreach cell $line {
            # inline check, because this loop sees every cell of a long transient
            if {![string is double -strict $cell] || [catch {expr {double($cell)}} value]
                    || $value != $value || abs($value) == Inf} {
                error "measure: wrdata file $path line $number cell [expr {$column + 1}] is not a finite number: \"$cell\""
            }
            lset columns $column end+1 $value
            incr column
        }
    }

    set result [dict create]
    foreach name $names values $columns {
        dict set result $name $values
    }
    return $result
}

# crossings, linearly interpolated

proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not \"$edge\""
    }
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set level [measure::number $level level]
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }

    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $t0} {
            error "measure: times go backwards at $t1"
        }
        # a sample exactly on the level counts once, on the step that reaches it
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Crossings refined on the cubic through the two samples either side of each linear crossing,
# so that an edge sampled by a few points keeps its time to a small part of a step. The record
# must hold at least one crossing in the asked direction.
proc measure::edges {times values level edge} {
    set linear [measure::crossings $times $values $level $edge]
    if {![llength $linear]} {
        error "measure: the record has no [expr {$edge eq "rise" ? "rising" : "falling"}] crossing of $level"
    }
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set last [expr {[llength $times] - 1}]
    set result {}
    for {set k 0} {$k < $last} {incr k} {
        set v0 [lindex $values $k]
        set v1 [lindex $values $k+1]
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$hit} continue
        set t0 [lindex $times $k]
        set t1 [lindex $times $k+1]
        set first [expr {max(0, min($k - 1, $last - 3))}]
        set points [lrange $times $first $first+3]
        if {$t1 == $t0 || [llength [lsort -unique -real $points]] < 4} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            continue
        }
        set offsets [lmap value [lrange $values $first $first+3] {expr {$value - $level}}]
        lappend result [measure::cubic_root $points $offsets $t0 $t1]
    }
    return $result
}

# zero of the Lagrange cubic through four points, between two times that bracket it
proc measure::cubic_root {points offsets low high} {
    set at_low [measure::cubic $points $offsets $low]
    set at_high [measure::cubic $points $offsets $high]
    if {$at_low == 0} {
        return $low
    }
    if {$at_low * $at_high > 0} {
        error "measure: no crossing between $low and $high"
    }
    # bisection to a millionth of the step, then the chord
    for {set pass 0} {$pass < 20} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        set at_middle [measure::cubic $points $offsets $middle]
        if {$at_middle == 0} {
            return $middle
        }
        if {($at_middle < 0) == ($at_low < 0)} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
            set at_high $at_middle
        }
    }
    return [expr {$low - $at_low * ($high - $low) / ($at_high - $at_low)}]
}

proc measure::cubic {points offsets t} {
    lassign $points x0 x1 x2 x3
    lassign $offsets y0 y1 y2 y3
    return [expr {$y0 * ($t - $x1) * ($t - $x2) * ($t - $x3) / (($x0 - $x1) * ($x0 - $x2) * ($x0 - $x3))
        + $y1 * ($t - $x0) * ($t - $x2) * ($t - $x3) / (($x1 - $x0) * ($x1 - $x2) * ($x1 - $x3))
        + $y2 * ($t - $x0) * ($t - $x1) * ($t - $x3) / (($x2 - $x0) * ($x2 - $x1) * ($x2 - $x3))
        + $y3 * ($t - $x0) * ($t - $x1) * ($t - $x2) / (($x3 - $x0) * ($x3 - $x1) * ($x3 - $x2))}]
}

# periods and frequency

proc measure::periods {edges} {
    set edges [measure::increasing $edges edges]
    set result {}
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        lappend result [expr {$edge - $previous}]
    }
    return $result
}

proc measure::frequency {edges} {
    set edges [measure::increasing $edges edges]
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# phase of feedback against reference

# pairing is strictly inside half the mean reference period, so a feedback
# edge at exactly 180 degrees pairs with neither neighbour
proc measure::phase_errors {ref fb} {
    set ref [measure::increasing $ref reference]
    set fb [lsort -real [measure::numbers $fb feedback]]
    set half [expr {0.5 / [measure::frequency $ref]}]

    set result {}
    set last [expr {[llength $fb] - 1}]
    set index 0
    foreach tref $ref {
        while {$index < $last && [lindex $fb $index+1] <= $tref} {
            incr index
        }
        set best {}
        foreach tfb [lrange $fb $index $index+1] {
            set lag [expr {$tfb - $tref}]
            if {abs($lag) < $half && ($best eq "" || abs($lag) < abs($best))} {
                set best $lag
            }
        }
        if {$best ne ""} {
            lappend result $best
        }
    }
    if {[llength $result] == 0} {
        error "measure: no feedback edge lies within half a period of a reference edge"
    }
    return $result
}

# extremes

proc measure::peak_to_peak {values} {
    set values [measure::numbers $values values]
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# ties go to the first index
proc measure::worst {values sense} {
    if {$sense ni {max min}} {
        error "measure: sense must be max or min, not \"$sense\""
    }
    set values [measure::numbers $values values]
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set best [lindex $values 0]
    set found 0
    set index 0
    foreach value $values {
        if {($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set best $value
            set found $index
        }
        incr index
    }
    return [list $best $found]
}

# band overlap

# the index is that of the first band of the pair (0 for bands 0 and 1)
proc measure::overlap_pct {bands} {
    if {[catch {llength $bands} count] || $count < 2} {
        error "measure: at least two bands are needed"
    }
    set spans {}
    set index 0
    foreach band $bands {
        if {[catch {llength $band} size] || $size != 2} {
            error "measure: band $index is not a pair {f_lo f_hi}: $band"
        }
        lassign [measure::numbers $band "band $index"] first second
        if {$first == $second} {
            error "measure: band $index has no width"
        }
        lappend spans [list [expr {min($first, $second)}] [expr {max($first, $second)}]]
        incr index
    }

    set least {}
    for {set index 0} {$index < [llength $spans] - 1} {incr index} {
        lassign [lindex $spans $index] low_a high_a
        lassign [lindex $spans $index+1] low_b high_b
        set overlap [expr {min($high_a, $high_b) - max($low_a, $low_b)}]
        set narrower [expr {min($high_a - $low_a, $high_b - $low_b)}]
        set pct [expr {100.0 * $overlap / $narrower}]
        if {$least eq "" || $pct < [lindex $least 0]} {
            set least [list $pct $index]
        }
    }
    return $least
}

# tone amplitude

# the window ends at the last sample, so the fraction of a period that is
# dropped comes off the start of the transient, which has settled least
proc measure::tone_amplitude {times values freq} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set freq [measure::number $freq frequency]
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {$freq <= 0} {
        error "measure: frequency must be positive, not $freq"
    }
    if {[llength $times] < 2} {
        error "measure: at least two samples are needed"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "measure: times are not increasing at $time"
        }
        set previous $time
    }

    set stop [lindex $times end]
    set record [expr {$stop - [lindex $times 0]}]
    set cycles [expr {int(floor($record * $freq * (1.0 + 1e-9)))}]
    if {$cycles < 1} {
        error "measure: the record holds less than one period at $freq Hz"
    }
    set window [expr {$cycles / $freq}]
    set start [expr {max($stop - $window, [lindex $times 0])}]

    # resample at least as densely as the record and 64 points a period
    set inside 0
    foreach time $times {
        if {$time >= $start} {
            incr inside
        }
    }
    set points [expr {max($inside, 64 * $cycles)}]
    set step [expr {$window / $points}]

    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imag 0.0
    set last [expr {[llength $times] - 1}]
    set index 0
    for {set k 0} {$k < $points} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        set angle [expr {2.0 * $pi * $k * $cycles / $points}]
        set real [expr {$real + $value * cos($angle)}]
        set imag [expr {$imag - $value * sin($angle)}]
    }
    return [expr {2.0 * hypot($real, $imag) / $points}]
}

# narrow-band fm sideband

proc measure::spur_dbc {kvco amplitude fref} {
    set kvco [measure::number $kvco kvco]
    set amplitude [measure::number $amplitude amplitude]
    set fref [measure::number $fref "reference frequency"]
    if {$fref <= 0} {
        error "measure: reference frequency must be positive, not $fref"
    }
    set deviation [expr {abs($kvco * $amplitude)}]
    if {$deviation == 0} {
        error "measure: zero kvco or amplitude gives no sideband"
    }
    return [expr {20.0 * log10($deviation / (2.0 * $fref))}]
}

# quadrature spacing

# every phase needs three rising edges (two cycles). An ip cycle is used when
# each other phase has exactly one edge in it. A phase may miss a cycle only
# before its first or after its last edge, and two edges of one phase in a
# cycle are an error rather than a large figure, because that is a broken
# divider and not a spacing.
proc measure::quadrature_cycles {ip qp in qn} {
    set phases [dict create ip $ip qp $qp in $in qn $qn]
    dict for {name edges} $phases {
        set edges [measure::increasing $edges $name]
        if {[llength $edges] < 3} {
            error "measure: $name has fewer than two cycles"
        }
        dict set phases $name $edges
    }

    set ip [dict get $phases ip]
    set next [dict create qp 0 in 0 qn 0]
    set result {}
    foreach start [lrange $ip 0 end-1] stop [lrange $ip 1 end] {
        set times [list $start]
        set complete 1
        foreach name {qp in qn} {
            set edges [dict get $phases $name]
            set index [dict get $next $name]
            while {$index < [llength $edges] && [lindex $edges $index] < $start} {
                incr index
            }
            set inside {}
            while {$index < [llength $edges] && [lindex $edges $index] < $stop} {
                lappend inside [lindex $edges $index]
                incr index
            }
            dict set next $name $index
            if {[llength $inside] > 1} {
                error "measure: $name has [llength $inside] edges in the ip cycle at $start"
            }
            if {[llength $inside] == 0} {
                if {$stop > [lindex $edges 0] && $start <= [lindex $edges end]} {
                    error "measure: $name has no edge in the ip cycle at $start"
                }
                set complete 0
                continue
            }
            lappend times [lindex $inside 0]
        }
        if {!$complete} {
            continue
        }
        lappend times $stop

        set scale [expr {360.0 / ($stop - $start)}]
        set gaps {}
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            lappend gaps [expr {($later - $earlier) * $scale - 90.0}]
        }
        lappend result $gaps
    }
    if {[llength $result] < 2} {
        error "measure: only [llength $result] cycles hold an edge of every phase"
    }
    return $result
}

# largest departure of any gap from 90 degrees in any cycle
proc measure::quadrature_error {ip qp in qn} {
    set worst 0.0
    foreach gaps [measure::quadrature_cycles $ip $qp $in $qn] {
        foreach gap $gaps {
            set worst [expr {max($worst, abs($gap))}]
        }
    }
    return $worst
}

# mean departure of each gap (ip to qp, qp to in, in to qn, qn to the next ip), signed
proc measure::quadrature_gaps {ip qp in qn} {
    set cycles [measure::quadrature_cycles $ip $qp $in $qn]
    set sums {0.0 0.0 0.0 0.0}
    foreach gaps $cycles {
        set sums [lmap sum $sums gap $gaps {expr {$sum + $gap}}]
    }
    return [lmap sum $sums {expr {$sum / [llength $cycles]}}]
}

# Largest departure from 50 % duty over every complete period of every phase. Both
# arguments are dicts of the same phases, rising and falling edges.
proc measure::duty_error {rises falls} {
    set worst 0.0
    dict for {phase rise_edges} $rises {
        if {![dict exists $falls $phase]} {
            error "measure: $phase has no falling edges"
        }
        set rise_edges [measure::increasing $rise_edges "$phase rises"]
        set fall_edges [measure::increasing [dict get $falls $phase] "$phase falls"]
        set count 0
        foreach start [lrange $rise_edges 0 end-1] next [lrange $rise_edges 1 end] {
            set inside [lmap fall $fall_edges {
                if {$fall <= $start || $fall >= $next} continue
                set fall
            }]
            if {[llength $inside] > 1} {
                error "measure: $phase falls [llength $inside] times in the period at $start"
            }
            if {![llength $inside]} {
                continue
            }
            set error [expr {abs(100.0 * ([lindex $inside 0] - $start) / ($next - $start) - 50.0)}]
            set worst [expr {max($worst, $error)}]
            incr count
        }
        if {$count < 2} {
            error "measure: $phase has fewer than two complete periods"
        }
    }
    return $worst
}

# settled tail

proc measure::settled {values count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "measure: count must be a positive integer, not \"$count\""
    }
    set values [measure::numbers $values values]
    if {[llength $values] < $count} {
        error "measure: [llength $values] values, fewer than $count"
    }
    return [lrange $values end-[expr {$count - 1}] end]
}

# envelope

# Half the step between each pair of neighbouring extremes about level, at their mid time.
# Each extreme is the vertex of the parabola through the largest sample of a half cycle and
# its neighbours, so that a sampled peak keeps its height to well below a part in a thousand.
# Only half cycles bounded by two crossings count.
proc measure::half_swings {times values level} {
    set times [measure::numbers $times times]
    set values [measure::numbers $values values]
    set level [measure::number $level level]
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set count [llength $values]
    set extremes {}
    set start -1
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $times $k] <= [lindex $times $k-1]} {
            error "measure: times are not increasing at [lindex $times $k]"
        }
        set before [expr {[lindex $values $k-1] - $level}]
        set after [expr {[lindex $values $k] - $level}]
        if {!(($before < 0 && $after >= 0) || ($before > 0 && $after <= 0))} {
            continue
        }
        if {$start >= 0} {
            lappend extremes [measure::extreme $times $values $level $start $k]
        }
        set start $k
    }
    if {[llength $extremes] < 2} {
        error "measure: the record holds [llength $extremes] whole half cycles, at least 2 are needed"
    }
    set result {}
    foreach first [lrange $extremes 0 end-1] second [lrange $extremes 1 end] {
        lassign $first t0 v0
        lassign $second t1 v1
        lappend result [expr {($t0 + $t1) / 2}] [expr {abs($v1 - $v0) / 2}]
    }
    return $result
}

# extreme of samples first..last-1 about level, refined on the parabola through its neighbours
proc measure::extreme {times values level first last} {
    set best $first
    for {set k $first} {$k < $last} {incr k} {
        if {abs([lindex $values $k] - $level) > abs([lindex $values $best] - $level)} {
            set best $k
        }
    }
    set time [lindex $times $best]
    set value [lindex $values $best]
    if {$best == 0 || $best == [llength $values] - 1} {
        return [list $time $value]
    }
    lassign [lrange $times $best-1 $best+1] x0 x1 x2
    lassign [lrange $values $best-1 $best+1] y0 y1 y2
    set d0 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d1 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($d1 - $d0) / ($x2 - $x0)}]
    if {$curvature == 0} {
        return [list $time $value]
    }
    set vertex [expr {min(max(($x0 + $x1) / 2 - $d0 / (2 * $curvature), $x0), $x2)}]
    set peak [expr {$y0 + $d0 * ($vertex - $x0) + $curvature * ($vertex - $x0) * ($vertex - $x1)}]
    return [list $vertex $peak]
}

# Growth rate in 1/s of a list of {time swing ...}, from the least-squares line through
# the log of the swings, and the swing that line gives at the last time.
proc measure::growth {swings} {
    set swings [measure::numbers $swings swings]
    if {[llength $swings] % 2 || [llength $swings] < 6} {
        error "measure: a growth rate needs at least three {time swing} pairs"
    }
    set count [expr {[llength $swings] / 2}]
    set sum_t 0.0
    set sum_y 0.0
    foreach {time swing} $swings {
        if {$swing <= 0} {
            error "measure: a swing of $swing V at $time s has no logarithm"
        }
        set sum_t [expr {$sum_t + $time}]
        set sum_y [expr {$sum_y + log($swing)}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set spread 0.0
    set product 0.0
    foreach {time swing} $swings {
        set spread [expr {$spread + ($time - $mean_t) ** 2}]
        set product [expr {$product + ($time - $mean_t) * (log($swing) - $mean_y)}]
    }
    if {$spread == 0} {
        error "measure: the swings share one time"
    }
    set rate [expr {$product / $spread}]
    set last [lindex $swings end-1]
    return [list $rate [expr {exp($mean_y + $rate * ($last - $mean_t))}]]
}
