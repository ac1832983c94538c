# run-time support for the command benches: corner, decks, ngspice, figures
package provide shelq::bench 1.0

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# corner values from signoff, or from the defaults of a bench run by hand
proc bench::env {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "bench: $key is not set"
    }
    return $::env($key)
}

proc bench::dir {} {
    set dir [bench::env dir]
    file mkdir $dir
    return $dir
}

proc bench::root {} {
    variable root
    return $root
}

# a deck with the corner's models, the leaves and the levels above them
proc bench::deck {name body {levels {spice/coils.spice spice/shelq_pll.spice spice/shelq_top.spice}}} {
    set path [file join [bench::dir] $name.sp]
    set text "* shelq $name\n"
    append text ".include [bench::env header]\n"
    append text ".include [bench::env netlist]\n"
    foreach level $levels {
        append text ".include [file join [bench::root] $level]\n"
    }
    append text $body\n
    if {![string match *.end\n $text]} {
        append text ".end\n"
    }
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# the kit's standard cells, for cells that drive or clock the IP from beside it
proc bench::cell_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "bench: PDK_ROOT is not set, so the standard cells cannot be found"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} {
        error "bench: no standard cell netlist at $path"
    }
    return $path
}

proc bench::spiceinit {dir} {
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $out
}

# run one deck in batch mode; any error or a missing log fails the bench
proc bench::ngspice {deck} {
    set dir [file dirname $deck]
    bench::spiceinit $dir
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o $log $deck 2>@1} result]
    cd $here
    if {![file exists $log]} {
        error "bench: ngspice left no log for $deck: $result"
    }
    set in [open $log]
    set text [read $in]
    close $in
    foreach pattern {{*Error*} {*error:*} {*Fatal*} {*doAnalyses*} {*simulation(s) aborted*} {*Timestep too small*}} {
        if {[string match $pattern $text]} {
            error "bench: ngspice failed on $deck (see $log)"
        }
    }
    if {$status && ![string match *CHILDSTATUS* $::errorCode] } {
        error "bench: ngspice did not run on $deck: $result"
    }
    if {$status} {
        error "bench: ngspice exited non-zero on $deck (see $log)"
    }
    return $text
}

# value of a .meas or print line "name = value" in a log
proc bench::meas {log name} {
    foreach line [split $log \n] {
        if {[regexp -nocase "^\\s*[string tolower $name]\\s*=\\s*(\[-+0-9.eE\]+)" [string tolower $line] -> value]} {
            if {![string is double -strict $value]} {
                error "bench: measure $name is not a number: $line"
            }
            return $value
        }
    }
    error "bench: measure $name missing or failed"
}

# model and parameters of a drawn resistor instance of a cell, as the netlist gives them
proc bench::resistor {netlist cell instance} {
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp "\\.subckt $cell .*?\n(.*?)\\.ends" $text -> body] ||
        ![regexp -line "^$instance \\S+ \\S+ \\S+ (sky130_fd_pr__res_high_po\\S*) (.*)\$" $body -> model params]} {
        error "bench: no resistor $instance in cell $cell of $netlist"
    }
    return "$model $params"
}

# a figure for signoff
proc bench::figure {name value {format %.4g}} {
    if {![string is double -strict $value]} {
        error "bench: figure $name is not a number: $value"
    }
    puts "$name = [format $format $value]"
}

# analysis time of every run in the log, added up
proc bench::cpu {log} {
    set seconds 0.0
    set found 0
    foreach {match value} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log] {
        set seconds [expr {$seconds + $value}]
        incr found
    }
    if {!$found} {
        error "bench: no analysis time in the log"
    }
    return $seconds
}

proc bench::accepted {log} {
    if {[regexp {Accepted timepoints = ([0-9]+)} $log -> points]} {
        return $points
    }
    error "bench: no accepted time points in the log (rusage all)"
}
