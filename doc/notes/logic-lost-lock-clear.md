# lost_lock cleared in the cycle of a new loss

## Seen

In rtl/shelq_ctrl.sv the register block sets lost_lock when the sequencer's loss toggle changes, and a write of 1 to bit 4 of STATUS clears it. Both assignments sit in the same clocked block, and the clear comes after the set. A clear written in the clk cycle in which a new loss arrives therefore wins, and because loss_seen follows the toggle in that same cycle, the loss leaves no trace in STATUS.

## Cause

The write is given priority over the event, which suits a control bit but not a sticky status bit.

## Fix

The set now follows the register writes in the clocked block, so a loss wins over a clear written in its cycle. The directed test lost_lock_clear_race forces a loss in the cycle of a clear and reads STATUS after it; it missed on the RTL before the fix ("a clear in the cycle of a loss hid the loss") and passes after it, together with a loss alone and a clear alone. `tclsh benches/logic_directed.tcl` gives 0 failures of 13 tests and `benches/logic_reset.tcl` 0 unknown outputs of 52.
