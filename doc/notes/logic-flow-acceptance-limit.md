# Logic flow: the ILFD acceptance compare on the slow setup path

## Seen

Bench logic_flow gave a worst setup slack of +0.080 ns at the slow Liberty (sky130_fd_sc_hd__ss_100C_1v60, 5 % derate). The path ran from ilfd_target[2] through the distance to the count, the acceptance rule (error * 1000 <= target * 12) and the calibration's branch to chosen_ilfd[0], 12.44 ns of logic within the 13.1 ns clk period. The same compare also fed cal_done, cal_fail and the state register.

## Cause

Both products were built in the one clk cycle that scores the last ILFD code, behind the subtraction and compare of the distance. The target's product changes only with a write to ILFD_TARGET, long before any calibration reads it.

## Fix

The register port keeps the limit floor(target * 12 / 1000) in a register of its own, written in the same clk edge as the target from the value being written, and the sequencer accepts an error when it is at most that limit. For integers, error * 1000 <= target * 12 holds exactly when error <= floor(target * 12 / 1000), so every calibration accepts the same codes. The limit is computed as (target * 12583) >> 20, which equals the rule for every 13-bit target. The multiplier now sits on the write path from wdata, which has the whole cycle less the input delay. tests/logic_regs.test writes every target and checks the limit, and shows that a limit a write late, twice the rule or one short in its multiplier fails.

| Figure, bench logic_flow | Before | After |
|---|---|---|
| Setup slack, slow Liberty (ns) | +0.080 | +0.4772 |
| Hold slack, slow Liberty (ns) | +0.580 | +0.575 |
| Setup slack, fast Liberty (ns) | +5.476 | +3.9796 |
| Hold slack, fast Liberty (ns) | +0.108 | +0.1063 |

Bench logic at tt on the same RTL (model fitted in its own run, schematic blocks and the extracted ILFD) gives the same outcome as before: 16 of 17 cases met, and band_short_152 missed with its first feedback edge 1.22 ns late at lock entry. The acceptance cases (no_ilfd_code, ilfd_best_1p5, codes_1p3, nearest_1p1) choose as before. `tclsh benches/logic_directed.tcl` gives 0 failures of 13 tests and bench logic_reset 0 unknown outputs of 52.

The worst slow path is now the band search, from previous_count[0] to chosen_band[1] (+0.4772 ns), which holds no constant product. The worst fast setup figure is now the write enable into the register port's gate latch, timed to the latch's opening edge without borrowing.

## Run

Bench logic_flow (`signoff sim signoff/shelq.toml logic_flow --corner tt`), routed and extracted layout, before and after the change, the second on the RTL with the register port's clock gate, and `signoff sim signoff/shelq.toml logic --corner tt` on that RTL (1016 s of CPU, 17 minutes of wall time).
