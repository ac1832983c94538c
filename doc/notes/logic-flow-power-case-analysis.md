# Logic flow: standby power with the sequencer clock stopped

## Seen

The standby power run of flow/power.tcl set case analysis 0 on the output of the clock gate's latch (gate.enable_latched), so that the sequencer clock stops behind the AND gate. OpenROAD 26Q2 ended with signal 11 inside report_power (sta::Power::findActivity under evalBddDuty), with the case on the latch's output pin and again with it on the gate's input pin. Without any case, the sequencer clock kept running and the standby figure on the placed design (3_place.odb, no parasitics) came out at 0.604 mW, the same clock load as while locked.

## Cause

OpenSTA's power engine crashes on the activity of a pin held constant by case analysis in this build. Clock propagation, in turn, ignores the data value at a gate, so only a cut arc stops the clock there.

## Fix

In standby the script gives the latch output an activity of 0 with a duty of 0 and disables the timing arcs of the one cell that the latch drives, the clock gate's AND. The sequencer registers then see no clock, and the same placed design gives 0.197 mW, all of it the clock pins of the register port and the gate's latch on clk, which keeps running in standby.

## Run

`openroad -exit flow/power.tcl` with SHELQ_MODE=standby on 3_place.odb of the first flow run, typical Liberty, before and after the change.
