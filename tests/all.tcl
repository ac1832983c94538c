package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# files report into one summary instead of printing and clearing their own
set tcltest::testSingleFile false

# keep the totals, because the summary resets them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tcltest_totals [array get numTests]
}

proc source_all {directory} {
    set broken {}
    foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
        puts [tcltest::outputChannel] [file tail $path]
        incr tcltest::numTestFiles
        if {[catch {uplevel #0 [list source -encoding utf-8 $path]} message]} {
            puts [tcltest::outputChannel] "test file error in [file tail $path]: $message"
            lappend broken $path
        }
    }
    return $broken
}

# a file that cannot be sourced counts as one failure
proc summary {broken} {
    array set count $::tcltest_totals
    set failed [expr {$count(Failed) + [llength $broken]}]
    set line "tests: $count(Passed) passed, $failed failed"
    if {$count(Skipped) > 0} {
        append line ", $count(Skipped) skipped"
    }
    puts $line
    return $failed
}

set broken [source_all $here]
tcltest::cleanupTests 1
exit [expr {[summary $broken] > 0}]
