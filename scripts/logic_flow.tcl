# shelq_ctrl through the stock OpenROAD flow to detailed routing, then its timing at the slow
# and fast Liberty and its power at the typical one; every report goes into WORK/reports
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "logic_flow: $name is not set"
        exit 1
    }
}
set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set liberty [dict create \
    slow [file join $library sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $library sky130_fd_sc_hd__ff_n40C_1v95.lib] \
    typical [file join $library sky130_fd_sc_hd__tt_025C_1v80.lib]]
set sdc [file join $root flow shelq_ctrl.sdc]

# a fresh work folder, so that no stage of an earlier run is reused
file delete -force $work
set reports [file join $work reports]
file mkdir $reports
set results [file join $work results sky130hd shelq_ctrl base]
set routed [file join $results 5_route.odb]
set spef [file join $work shelq_ctrl.spef]

proc run {label log command} {
    puts "logic_flow: $label"
    flush stdout
    if {[catch {exec {*}$command >& $log} message]} {
        puts stderr "logic_flow: $label failed (see $log)"
        exit 1
    }
}

proc openroad {label log script settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    run $label $log [list openroad -no_init -no_splash -exit -threads 2 $script]
}

# the stock flow, two threads
set ::env(SHELQ_ROOT) $root
set ::env(SHELQ_SDC) $sdc
run "stock flow to detailed routing" [file join $work flow.log] [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 route]
if {![file exists $routed]} {
    puts stderr "logic_flow: the flow left no $routed"
    exit 1
}
foreach path [list [file join $work reports sky130hd shelq_ctrl base 5_route_drc.rpt] \
        [file join $work logs sky130hd shelq_ctrl base 5_2_route.log]] {
    if {![file exists $path]} {
        puts stderr "logic_flow: the flow left no $path"
        exit 1
    }
    file copy -force $path $reports
}

openroad "parasitics" [file join $work extract.log] [file join $root flow extract.tcl] [list \
    SHELQ_ROUTED $routed SHELQ_SPEF $spef \
    RCX_RULES [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]]

foreach corner {slow fast} {
    openroad "timing at the $corner Liberty" [file join $reports timing_$corner.rpt] \
        [file join $root flow timing.tcl] [list \
        SHELQ_CORNER $corner SHELQ_LIB [dict get $liberty $corner] \
        SHELQ_ODB $routed SHELQ_SPEF $spef SHELQ_SDC $sdc SHELQ_WORK $work]
}

foreach mode {active standby} {
    openroad "power $mode" [file join $reports power_$mode.rpt] [file join $root flow power.tcl] \
        [list SHELQ_MODE $mode SHELQ_LIB [dict get $liberty typical] SHELQ_ODB $routed SHELQ_SPEF $spef]
}
puts "logic_flow: reports in $reports"
