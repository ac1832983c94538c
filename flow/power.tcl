# power of the routed logic at the typical Liberty in one mode, run by scripts/logic_flow.tcl
read_liberty $::env(SHELQ_LIB)
read_db $::env(SHELQ_ODB)
read_spef $::env(SHELQ_SPEF)

# clk is the reference /2 and cnt_clk the VCO /64, both at the top of the range (76.25 MHz)
set period 13.115
set mode $::env(SHELQ_MODE)

# the one cell of a register, by the name that synthesis keeps ahead of its $ suffix
proc register {name} {
    set found {}
    foreach cell [get_cells *] {
        if {[string first "$name\$" [get_full_name $cell]] == 0} {
            lappend found $cell
        }
    }
    if {[llength $found] != 1} {
        error "power: [llength $found] cells for register $name"
    }
    return [lindex $found 0]
}

proc output_pin {cell} {
    return [get_pins -of_objects $cell -filter "direction == output"]
}

# Case analysis on a clock gate crashes report_power (OpenSTA, evalBddDuty), so a stopped gate's
# latch is held low by its activity and the arcs of the AND it drives are cut, which stops the
# clock there.
proc stop_clock_gate {gate} {
    set latch_out [output_pin [register $gate.enable_latched]]
    set_power_activity -pins $latch_out -activity 0 -duty 0
    set cells [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects $latch_out] -filter "direction == input"]]
    if {[llength $cells] != 1} {
        error "power: the latch of $gate drives [llength $cells] cells"
    }
    set_disable_timing $cells
}

create_clock -name clk -period $period [get_ports clk]

# The register port and phase_ok hold still in both modes, so every input but the clocks is
# static. The register port's clock gate opens only for a write or a new loss, so it is stopped
# in both modes.
set_power_activity -input -activity 0
stop_clock_gate register_gate

if {$mode eq "active"} {
    # Locked, clk, the gated sequencer clock and cnt_clk all run. The count domain holds its
    # data (gate low), and the sequencer timer counts every cycle, bit i toggling every 2^i
    # cycles. Every other register holds while the loop stays locked.
    create_clock -name cnt_clk -period $period [get_ports cnt_clk]
    for {set bit 0} {$bit < 13} {incr bit} {
        set pin [output_pin [register "sequencer.timer\[$bit\]"]]
        set_power_activity -pins $pin -density [expr {1.0 / $period / (1 << $bit)}] -duty 0.5
    }
} elseif {$mode eq "standby"} {
    # In standby the feedback dividers are held, so cnt_clk stops, and the sequencer's clock gate
    # holds its enable low. clk keeps running only to the two gates' latches and AND gates.
    set_power_activity -input_ports [get_ports cnt_clk] -activity 0
    stop_clock_gate gate
} else {
    error "power: unknown mode $mode"
}
set_propagated_clock [all_clocks]

puts "mode $mode"
report_power -digits 6
