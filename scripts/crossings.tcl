# each block's shortest bench at the crossings of the specification's ranges, two runs at a time
# usage: tclsh scripts/crossings.tcl ?CROSSING|BENCH ...?
set crossings {ss_cold ff_hot ff_passive_high ss_passive_low}

# longest first, each with the run whose figures it needs
set benches {
    ilfd_lock {}
    cycles {}
    vco_bank {}
    crossing_drive vco_bank
    ilfd_core crossing_drive
    pfd_cp {}
    standby {}
    quad {}
    lpf {}
}
set slots 2

proc config {bench} {
    if {$bench eq "ilfd_core"} {
        return crossings/ilfd.toml
    }
    return crossings/shelq.toml
}

# figures a finished run printed, from its bench's own log
proc run_figures {job} {
    lassign [split $job /] crossing bench
    return [figures build/crossings/$job/spec/$bench/$crossing/command.log]
}

proc figures {path} {
    if {![file exists $path]} {
        error "crossings: $path is missing"
    }
    set values {}
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    close $in
    return $values
}

proc pick {values names job} {
    set picked {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "crossings: $job printed no $name"
        }
        lappend picked [dict get $values $name]
    }
    return $picked
}

# environment that a run takes from the run before it
proc inputs {job} {
    lassign [split $job /] crossing bench
    switch $bench {
        crossing_drive {
            set bands [pick [run_figures $crossing/vco_bank] {band_4p72 band_4p88} $crossing/vco_bank]
            return [dict create CROSSING_BANDS [lmap band $bands {expr {int($band)}}]]
        }
        ilfd_core {
            set drive [pick [run_figures $crossing/crossing_drive] {swing_min_v common_v rest_v r_out_ohm} \
                $crossing/crossing_drive]
            return [dict create CROSSING_DRIVE [list amplitude [lindex $drive 0] common [lindex $drive 1] \
                rest [lindex $drive 2] resistance [lindex $drive 3]]]
        }
    }
    return {}
}

proc ready {job} {
    global state benches
    lassign [split $job /] crossing bench
    set before [dict get $benches $bench]
    if {$before eq ""} {
        return 1
    }
    return [expr {$state($crossing/$before) eq "ran" ? 1 : ($state($crossing/$before) eq "failed" ? -1 : 0)}]
}

proc start {job} {
    global state output started
    lassign [split $job /] crossing bench
    if {[catch {inputs $job} environment]} {
        set state($job) failed
        set output($job) "$environment\n"
        puts "$job: not run, $environment"
        return
    }
    foreach key {CROSSING_BANDS CROSSING_DRIVE} {
        unset -nocomplain ::env($key)
    }
    dict for {key value} $environment {
        set ::env($key) $value
    }
    set command [list signoff sim [config $bench] $bench --corner $crossing --out build/crossings/$job -j 1]
    if {$bench eq "quad"} {
        lappend command --samples 0
    }
    file mkdir build/crossings/$crossing
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0 -buffering line
    set state($job) running
    set output($job) ""
    set started($job) [clock seconds]
    puts "$job: started ([join $command { }])"
    fileevent $pipe readable [list collect $job $pipe]
}

proc collect {job pipe} {
    global state output started
    append output($job) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    lassign [split $job /] crossing bench
    set out [open build/crossings/$job.log w]
    puts -nonewline $out $output($job)
    close $out

    # a run that printed no figures, or whose command exited, failed; a missed row is a result
    if {[regexp -line "^$bench $crossing: \\w+=" $output($job)] && ![string match "*exited with*" $output($job)]} {
        set state($job) ran
    } else {
        set state($job) failed
    }
    puts "$job: $state($job) after [expr {[clock seconds] - $started($job)}] s"
    schedule
}

proc schedule {} {
    global jobs state slots
    set running 0
    foreach job $jobs {
        if {$state($job) eq "running"} {
            incr running
        }
    }
    foreach job $jobs {
        if {$running >= $slots} {
            break
        }
        if {$state($job) ne "waiting"} {
            continue
        }
        switch -- [ready $job] {
            1 {
                start $job
                if {$state($job) eq "running"} {
                    incr running
                }
            }
            -1 {
                set state($job) failed
                set ::output($job) "not run, the run it needs failed\n"
                puts "$job: not run, the run it needs failed"
            }
        }
    }
    set open 0
    foreach job $jobs {
        if {$state($job) in {waiting running}} {
            set open 1
        }
    }
    if {!$open} {
        set ::done 1
    } elseif {$running == 0} {
        # nothing can start and nothing runs
        set ::done 1
    }
}

# the procedures alone when sourced by the tests
if {[info script] ne $::argv0} {
    return
}

cd [file normalize [file join [file dirname [info script]] ..]]

# selection
set chosen_crossings {}
set chosen_benches {}
foreach name $argv {
    if {$name in $crossings} {
        lappend chosen_crossings $name
    } elseif {[dict exists $benches $name]} {
        lappend chosen_benches $name
    } else {
        puts stderr "crossings: $name is neither a crossing ([join $crossings {, }]) nor a bench ([join [dict keys $benches] {, }])"
        exit 2
    }
}
if {$chosen_crossings eq ""} {
    set chosen_crossings $crossings
}
if {$chosen_benches eq ""} {
    set chosen_benches [dict keys $benches]
}
set wanted $chosen_benches
foreach bench $chosen_benches {
    while {[set before [dict get $benches $bench]] ne ""} {
        if {$before ni $wanted} {
            lappend wanted $before
        }
        set bench $before
    }
}

# job table
set jobs {}
foreach bench [dict keys $benches] {
    if {$bench ni $wanted} {
        continue
    }
    foreach crossing $chosen_crossings {
        set job $crossing/$bench
        lappend jobs $job
        set state($job) waiting
    }
}

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " (with uncommitted changes)"
}
puts "crossings at commit $commit, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
schedule
if {![info exists done]} {
    vwait done
}

# figures and rows of every run
set failed 0
foreach crossing $chosen_crossings {
    puts "\n== $crossing"
    foreach job $jobs {
        if {![string match $crossing/* $job]} {
            continue
        }
        foreach line [split [string trim $output($job)] \n] {
            if {![string match "Not a sign-off*" $line]} {
                puts $line
            }
        }
        if {$state($job) ne "ran"} {
            puts "$job: FAILED"
            incr failed
        }
    }
}
if {$failed} {
    puts "\n$failed of [llength $jobs] runs failed"
    exit 1
}
puts "\nall [llength $jobs] runs ran; rows missed above are results, not failures"
