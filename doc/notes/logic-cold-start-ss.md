# Cold start at 147.5 MHz and ss misses its first two lock entries

## Seen

In the whole run of commit 78055f1, case cold_147 of bench logic at ss chose code 2 and band 4, as the model does, but LOCKING ended in the lock timeout twice (entries +0.07 and +0.27 ns at the release), and the sequencer calibrated again each time. The third entry (+0.27 ns) locked, 391.19 us after the enable, so the case ended with lost_lock set and missed ("lost_lock set in a plain cold start"). The previous whole run, on the lock entry of one clk cycle with the pump enabled at the release and no pump wake in the model, locked this case on its first entry. band_short_147 and cold_152 locked at ss in the same run.

## Cause

Not found. Two reruns of the case alone at ss (`LOGIC_CASES=cold_147 signoff sim signoff/shelq.toml logic --corner ss`, each with its own fit) separate the two changes that reached it:

| Logic | Pump in the model | Entry at the release | Result |
|---|---|---|---|
| pump enabled 20 clk cycles ahead of the release (now) | fitted wake after cp_en | +0.07, +0.27, +0.27 ns | two lock timeouts, lock at 391.19 us (same as the whole run) |
| lock entry of one clk cycle, pump enabled at the release | fitted wake after cp_en | -0.23 ns | locked at 1.27 us on the first entry |

So the pump's wake alone does not lose this case, and the 20-cycle entry hold is the first suspect. The entries that failed sat closer to zero than the one that locked, so the lag at the release is not what decides it. Candidates not yet examined in the waveforms: what the detector holds during the 20 cycles with the dividers in reset and how the first edges after the release meet the pump's overshoot, and the band applied 20 cycles ahead of the release. The second run fails the bench's own check of the entry hold, as it must on that logic, and locks.

## Fix

None yet. The rows logic_bench_corners and logic_bench stay on the pending list with this case named.

## Run

Whole `.ci/run` on a clean clone of 78055f1 (2026-12-22), bench logic at ss; the two reruns at ss on that commit, the second with the lock entry change of the sequencer reversed in a scratch copy.
