# lost_lock cleared in the cycle of a new loss

## Seen

In rtl/shelq_ctrl.sv the register block sets lost_lock when the sequencer's loss toggle changes, and a write of 1 to bit 4 of STATUS clears it. Both assignments sit in the same clocked block, and the clear comes after the set. A clear written in the clk cycle in which a new loss arrives therefore wins, and because loss_seen follows the toggle in that same cycle, the loss leaves no trace in STATUS.

## Cause

The write is given priority over the event, which suits a control bit but not a sticky status bit.

## Fix

None yet. Giving the set priority over the clear (or clearing only the bit that was read) would keep the loss. The datasheet's register section states the present behaviour. No bench case writes the clear in the cycle of a loss, so no run covers it.
