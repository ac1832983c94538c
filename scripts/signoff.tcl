# runs every configuration in signoff/ at once: the first streams, the others print when it ends
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts stderr "signoff: no configuration in signoff/"
    exit 1
}
set first [lsearch -exact $configs signoff/shelq.toml]
if {$first > 0} {
    set configs [linsert [lreplace $configs $first $first] 0 signoff/shelq.toml]
}

# The drawn cells' configurations hold a few short runs, so they take two cores and leave
# the rest to the IP's benches, which start longest first.
set running 0
foreach config $configs {
    set jobs {}
    if {$config ne [lindex $configs 0]} {
        set jobs {-j 2}
    }
    set pipe [open "|signoff run $config $jobs 2>@1" r]
    fconfigure $pipe -blocking 0 -buffering line
    set held($pipe) ""
    set name($pipe) $config
    set stream($pipe) [expr {$config eq [lindex $configs 0]}]
    fileevent $pipe readable [list collect $pipe]
    incr running
}

set failed {}
proc collect {pipe} {
    global held name stream running failed
    while {[gets $pipe line] >= 0} {
        if {$stream($pipe)} {
            puts $line
            flush stdout
        } else {
            append held($pipe) $line\n
        }
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failed $name($pipe)
    }
    incr running -1
}

while {$running > 0} {
    vwait running
}
foreach pipe [array names held] {
    if {!$stream($pipe)} {
        puts "\n== $name($pipe)"
        puts -nonewline $held($pipe)
    }
}
if {[llength $failed] > 0} {
    puts stderr "signoff: failed in [join $failed {, }]"
    exit 1
}
