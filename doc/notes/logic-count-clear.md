# Count clear decoded from state and phase

## Seen

count_clear, the asynchronous reset of the count domain in shelq_count, was a combinational decode of the sequencer's state and count phase (design review, DR-31). A change of phase between clk edges reached the reset at once. The directed Icarus test count_clear_glitch, which forces the phase through CLEAR for 1 ns in the middle of a SETTLE cycle, reported `count_clear moved between clk edges at 2021.667 ns`.

## Cause

SETTLE to GATE flips both phase bits, so on silicon the decode can pass through CLEAR for a moment. A glitch resets the release synchroniser and can shorten a count by up to 2.

## Fix

count_clear is a flop in the clk domain. It is set at every move into the CLEAR phase of a calibration or band count and cleared at the move to SETTLE and whenever the state leaves a count, so it spans exactly the 4 CLEAR cycles and falls 8 cycles before the gate opens, as the decode did. The test count_clear_span checks both figures for every calibration count, and every directed test checks on each clk cycle that count_clear equals the CLEAR decode. A simple registered copy of the decode would be one cycle late, and these checks report it. The test logic_rules-clear-1 synthesises shelq_ctrl with Yosys and asserts that one flop drives the net; on the decoded clear the check finds no driving cell.

## Run

`tclsh benches/logic_directed.tcl count_clear_span count_clear_glitch` (Icarus) and `make test` (Yosys 0.69), before and after the change.
