# readers of the logic flow's reports: routing violations, slack, derate and power
package provide shelq::flow 1.0

namespace eval flow {}

proc flow::report {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set in [open $path]
    set text [::read $in]
    close $in
    return $text
}

# detailed routing's own DRC report, one "violation type:" entry a violation.
# The router writes the file only when its last iteration has finished, so a missing file fails.
proc flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![regexp {^(srcs:|bbox = |cmpBbox|rule |layer )} $line]} {
            error "flow: unparsed line in the DRC report: $line"
        }
    }
    return $count
}

# the detailed routing log: the last DRC count of the router and the last antenna check
proc flow::route_log {text} {
    set drc [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $text]
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$} $text]
    if {![llength $drc]} {
        error "flow: the routing log gives no violation count"
    }
    if {![llength $nets] || ![llength $pins]} {
        error "flow: the routing log gives no antenna check"
    }
    if {![regexp -line {^Elapsed time: } $text]} {
        error "flow: the routing log does not end"
    }
    return [list [lindex $drc end] [expr {[lindex $nets end] + [lindex $pins end]}]]
}

# check_setup between its markers must be silent: no unclocked register, unconstrained
# endpoint, loop or clock without a period
proc flow::setup_clean {text} {
    if {![regexp {check_setup begin\n(.*?)check_setup end} $text -> body]} {
        error "flow: the timing report has no check_setup"
    }
    set body [string trim $body]
    if {$body ne ""} {
        error "flow: check_setup reports: [lindex [split $body \n] 0]"
    }
    return 1
}

# OpenSTA report_checks in full format: {group type slack} for every path
proc flow::paths {text} {
    if {[regexp {No paths found} $text]} {
        error "flow: the timing report has no path"
    }
    set paths {}
    set group ""
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^Startpoint: } $line]} {
            if {$group ne "" || $type ne ""} {
                error "flow: a path in the timing report has no slack"
            }
        } elseif {[regexp {^Path Group: (\S+( \S+)*)\s*$} $line -> name]} {
            set group $name
        } elseif {[regexp {^Path Type: (max|min)\s*$} $line -> kind]} {
            set type $kind
        } elseif {[regexp {slack \((MET|VIOLATED)\)} $line]} {
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                error "flow: unparsed slack line: $line"
            }
            if {$group eq "" || $type eq ""} {
                error "flow: a slack in the timing report has no group or type"
            }
            if {($slack < 0) != ($verdict eq "VIOLATED")} {
                error "flow: slack $slack is marked $verdict"
            }
            lappend paths [list $group $type $slack]
            set group ""
            set type ""
        }
    }
    if {$group ne "" || $type ne ""} {
        error "flow: the last path in the timing report has no slack"
    }
    if {![llength $paths]} {
        error "flow: the timing report has no path"
    }
    return $paths
}

# worst slack of one check (max for setup, min for hold) in each group that it has
proc flow::worst_by_group {paths type} {
    set worst [dict create]
    foreach path $paths {
        lassign $path group kind slack
        if {$kind ne $type} {
            continue
        }
        if {![dict exists $worst $group] || $slack < [dict get $worst $group]} {
            dict set worst $group $slack
        }
    }
    return $worst
}

# the worst slack over the groups, which must include every listed clock
proc flow::worst {paths type clocks} {
    set worst [flow::worst_by_group $paths $type]
    foreach clock $clocks {
        if {![dict exists $worst $clock]} {
            error "flow: no $type path of clock $clock in the timing report"
        }
    }
    set least ""
    dict for {group slack} $worst {
        if {$least eq "" || $slack < $least} {
            set least $slack
        }
    }
    return $least
}

# derate in percent from the derates that the timing session wrote back, which must be
# global, early and late; the smaller side counts
proc flow::derate_pct {text} {
    set factors [dict create]
    foreach {line arguments} [regexp -all -inline -line {^applied: set_timing_derate (.*)$} $text] {
        if {![regexp {^-(early|late) ([0-9]+\.[0-9]+)$} [string trim $arguments] -> side factor]} {
            error "flow: unparsed derate: $line"
        }
        dict set factors $side $factor
    }
    if {![dict exists $factors early] || ![dict exists $factors late]} {
        error "flow: the timing report has no early and late derate"
    }
    set late_pct [expr {([dict get $factors late] - 1.0) * 100.0}]
    set early_pct [expr {(1.0 - [dict get $factors early]) * 100.0}]
    return [expr {min($late_pct, $early_pct)}]
}

# OpenSTA report_power: the Total row, converted from watts to milliwatts
proc flow::power_mw {text} {
    if {![regexp {Power \(Watts\)} $text]} {
        error "flow: the power report has no table in watts"
    }
    set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set rows [regexp -all -inline -line "^Total\\s+.*\$" $text]
    if {[llength $rows] != 1} {
        error "flow: the power report has [llength $rows] Total rows"
    }
    if {![regexp "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+\[0-9.\]+%\\s*\$" \
            [lindex $rows 0] -> internal switching leakage total]} {
        error "flow: unparsed Total row: [lindex $rows 0]"
    }
    set sum [expr {$internal + $switching + $leakage}]
    if {abs($sum - $total) > 0.02 * abs($total) + 1e-12} {
        error "flow: the Total row does not add up: [lindex $rows 0]"
    }
    return [expr {$total * 1000.0}]
}
