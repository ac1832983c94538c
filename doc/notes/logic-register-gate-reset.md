# Register port clock gate and a reset held from time zero

## Seen

With the register port of shelq_ctrl on a gated clock enabled by writes and new losses alone, the testbench of the register port (tests/cases/logic_regs_tb.sv, Icarus) read every register of the port as x after reset whenever the gate was opened by writes alone. The testbench holds rst_n low from its declaration, so rst_n never has a falling edge. The full enable (writes and losses) passed only because loss_seen starts at x, which puts x on the gated clock and lets the flops see an edge while rst_n is low.

## Cause

The port's flops reset on the falling edge of rst_n or on a clock edge with rst_n low. Ungated, clk gave that edge in every reset. Gated, a reset that starts at time zero without an edge and without a write leaves the flops unknown, which the hardware would not do but every simulation of the IP (the logic bench's host, the directed and reset testbenches) relies on.

## Fix

The gate's enable also holds while rst_n is low (`we || loss_toggle != loss_seen || !rst_n`), so the port is clocked in reset as before and the gate is closed only once rst_n is high. Standby and lock are unchanged, because rst_n is high in both. The register port test then gives 0 mismatches with every enable, and the variant opened by writes alone misses on a loss rather than on reset.

## Run

`tclsh tests/all.tcl` (tests/logic_regs.test) and `iverilog`/`vvp` of tests/cases/logic_regs_tb.sv against RTL variants, Icarus 13.
