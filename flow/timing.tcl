# final timing of the routed logic at one Liberty corner, run by scripts/logic_flow.tcl
read_liberty $::env(SHELQ_LIB)
read_db $::env(SHELQ_ODB)
read_sdc $::env(SHELQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SHELQ_SPEF)

# the 5 % derate, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the derates in effect, as the session writes them back
proc applied_derates {} {
    set path [file join $::env(SHELQ_WORK) applied_$::env(SHELQ_CORNER).sdc]
    write_sdc $path
    set in [open $path]
    set lines [lsearch -all -inline [split [read $in] \n] {set_timing_derate *}]
    close $in
    return $lines
}

puts "corner $::env(SHELQ_CORNER)"
puts "liberty [file tail $::env(SHELQ_LIB)]"
foreach line [applied_derates] {
    puts "applied: $line"
}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
