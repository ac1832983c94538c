# directed tests of shelq_ctrl in Icarus, one simulation a test
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root scripts lib]
package require shelq::bench
package require shelq::logic

# a run outside signoff, such as a fault's own command, works in the build folder
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    set ::env(SIGNOFF_DIR) [file join $root build logic_directed]
}
set dir [bench::dir]
set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set testbench [file join $root tests cases logic_directed_tb.sv]
set image [file join $dir directed.vvp]
set rule_testbench [file join $root tests cases logic_directed_rule_tb.sv]
set rule_image [file join $dir rule.vvp]
set rule_vectors 160

set tests {
    count_stopped_one count_stopped_all lock_at_timeout
    band_end_low band_end_high band_beyond band_bracket band_end_largest_step band_end_last_band
    count_clear_span count_clear_glitch lost_lock_clear_race band_rule_mirror
}

# band counts at a 256-cycle window: ties that random counts seldom give, then falling runs,
# pulled and flat bands, jumps and timeouts
proc rule_vectors {number} {
    set vectors {
        256 {262 260 258 {} 254 252 {} {} {} {} {} {} {} {} {} {}}
        256 {254 252 {} 262 260 258 {} {} {} {} {} {} {} {} {} {}}
        256 {{} {} 258 254 250 {} {} {} {} {} {} {} {} {} {} {}}
    }
    expr {srand(24)}
    while {[llength $vectors] < 2 * $number} {
        set target [expr {244 + int(rand() * 25)}]
        set count [expr {$target + int(rand() * 61) - 30}]
        set counts {}
        for {set band 0} {$band < 16} {incr band} {
            set draw [expr {rand()}]
            if {$draw < 0.06} {
                lappend counts ""
                continue
            } elseif {$draw < 0.62} {
                set count [expr {$count - int(rand() * 6)}]
            } elseif {$draw < 0.86} {
                set count [expr {$count + int(rand() * 5)}]
            } else {
                set count [expr {$target + int(rand() * 41) - 20}]
            }
            lappend counts $count
        }
        lappend vectors $target $counts
    }
    return $vectors
}

# the band search of shelq_seq against logic::choose_band, vector by vector
proc band_rule_mirror {} {
    global rtl rule_testbench rule_image rule_vectors dir
    set seq [lsearch -inline -glob $rtl */shelq_seq.sv]
    file delete -force $rule_image
    if {[catch {exec iverilog -g2012 -s logic_directed_rule_tb -o $rule_image $rule_testbench $seq 2>@1} message]
            || ![file exists $rule_image]} {
        return [list 1 "miss band_rule_mirror: iverilog failed: $message"]
    }
    set vectors [rule_vectors $rule_vectors]
    set path [file join $dir rule_vectors.txt]
    set out [open $path w]
    foreach {target counts} $vectors {
        puts $out [join [concat $target [lmap count $counts {expr {$count eq "" ? -1 : $count}}]]]
    }
    close $out
    if {[catch {exec vvp -n $rule_image +vectors=$path 2>@1} output]} {
        return [list 1 "miss band_rule_mirror: vvp failed: [lindex [split [string trim $output] \n] end]"]
    }
    set error [lsearch -inline -regexp [split $output \n] {(?i)error}]
    if {$error ne ""} {
        return [list 1 "miss band_rule_mirror: $error"]
    }
    set choices [regexp -all -inline -line {^choice ([0-9]+) ([0-9]+|fail|stuck)$} $output]
    if {[llength $choices] != 3 * $rule_vectors} {
        return [list 1 "miss band_rule_mirror: [expr {[llength $choices] / 3}] choices for $rule_vectors vectors"]
    }
    set bands 0
    set fails 0
    set index 0
    foreach {line vector choice} $choices {target counts} $vectors {
        if {$vector != $index} {
            return [list 1 "miss band_rule_mirror: choice $vector where $index was due"]
        }
        incr index
        if {[catch {logic::choose_band $counts $target 256} expected]} {
            set expected fail
            incr fails
        } else {
            incr bands
        }
        if {$choice ne $expected} {
            return [list 0 "miss band_rule_mirror: vector $vector target $target counts {$counts}: RTL $choice, choose_band $expected"]
        }
    }

    # both outcomes must be common, or the vectors judge little
    if {$bands < $rule_vectors / 5 || $fails < $rule_vectors / 5} {
        return [list 0 "miss band_rule_mirror: $bands bands and $fails fails of $rule_vectors vectors"]
    }
    return [list 0 "pass band_rule_mirror"]
}

# named tests keep the bench's order; a name it does not hold fails rather than running nothing
set chosen $tests
if {[llength $argv]} {
    foreach name $argv {
        if {[lsearch -exact $tests $name] < 0} {
            puts stderr "logic_directed: no test $name"
            exit 1
        }
    }
    set chosen {}
    foreach name $tests {
        if {[lsearch -exact $argv $name] >= 0} {
            lappend chosen $name
        }
    }
}

file delete -force $image
if {[catch {exec iverilog -g2012 -I [file join $root rtl] -o $image $testbench {*}$rtl 2>@1} message]} {
    puts stderr "logic_directed: iverilog failed: $message"
    exit 1
}
if {![file exists $image]} {
    puts stderr "logic_directed: iverilog wrote no image"
    exit 1
}

set failures 0
set crashed 0
foreach name $chosen {
    if {$name eq "band_rule_mirror"} {
        lassign [band_rule_mirror] broken verdict
        if {$broken} {
            set crashed 1
        }
        if {![string match "pass *" $verdict]} {
            incr failures
        }
        puts $verdict
        continue
    }
    set status [catch {exec vvp -n $image +test=$name 2>@1} output]
    set verdict ""
    set cycles 0
    foreach line [split $output \n] {
        if {[regexp "^(pass|miss) ${name}(: .*)?\$" $line]} {
            set verdict $line
        }
        regexp {^cycles = ([0-9]+)$} $line -> cycles
    }

    # Icarus reports some run-time faults and carries on, so any error line is a miss
    set error [lsearch -inline -regexp [split $output \n] {(?i)error}]
    if {$status} {
        set verdict "miss $name: vvp failed: [lindex [split [string trim $output] \n] end]"
        set crashed 1
    } elseif {$error ne ""} {
        set verdict "miss $name: $error"
        set crashed 1
    } elseif {$verdict eq ""} {
        set verdict "miss $name: the testbench gave no verdict"
        set crashed 1
    } elseif {$cycles == 0} {
        set verdict "miss $name: the testbench ran no clk cycle"
    }
    if {![string match "pass *" $verdict]} {
        incr failures
    }
    puts $verdict
}

bench::figure failures $failures %d
bench::figure tests [llength $chosen] %d
if {$crashed || ([llength $argv] && $failures)} {
    exit 1
}
