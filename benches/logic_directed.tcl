# directed tests of shelq_ctrl in Icarus, one simulation a test
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root scripts lib]
package require shelq::bench

# a run outside signoff, such as a fault's own command, works in the build folder
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    set ::env(SIGNOFF_DIR) [file join $root build logic_directed]
}
set dir [bench::dir]
set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set testbench [file join $root tests cases logic_directed_tb.sv]
set image [file join $dir directed.vvp]

set tests {
    count_stopped_one count_stopped_all lock_at_timeout
    band_end_low band_end_high band_beyond band_bracket band_end_largest_step band_end_last_band
    count_clear_span count_clear_glitch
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
