# Locked set on the lock timeout

## Seen

When the 64th clean phase_ok sample and the lock timeout fell on the same clk cycle, the sequencer returned to PRESET with locked set, and locked read 1 through the recalibration that followed (design review, DR-27). The directed Icarus test lock_at_timeout reported `locked read 1 in state 1` at 1422426.738 ns.

## Cause

In LOCKING the 64th clean sample sets locked and the timeout branch, written after it, sends the state to PRESET. The later assignment wins for the state but the timeout branch left locked alone.

## Fix

The timeout branch clears locked, so locked is set only in LOCKED. The directed test makes phase_ok clean from each of seven cycles around the one that puts the 64th sample on the timeout cycle, confirms that the coincidence was hit, and checks on every clk cycle of every test that locked is 0 outside LOCKED.

## Run

`tclsh benches/logic_directed.tcl lock_at_timeout` (Icarus, 186664 clk cycles, about 3 s) before and after the change.
