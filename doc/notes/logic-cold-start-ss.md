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

## Waveforms of the first entry

The case's deck from the closing run was rerun to 200 us with vctrl, cp_en, the VCO frequency, the pump's UP gain and div_rst written out (model with the RTL, ss). cp_en rises at 174.83 us with the dividers held. Before any pump current flows, vctrl already falls from the preset's 0.807 V to 0.791 V at 0.2 us and 0.785 V at 0.3 us, while the fitted UP gain is slightly negative (-0.01 to -0.03, the reverse blip of the transistor pump's wake) and the detector holds UP, because it sees reference edges and no feedback edge while the dividers are held. The VCO moves from 4.7052 to 4.7006 GHz, the low edge of the ILFD's window at this corner. Once the pump's currents start, vctrl runs down to the pump's lower limit (0.638 V at 0.4 us, 0.161 V at 0.6 us) and stays there at 0.150 V with the VCO at 4.536 GHz until the timeout, which is the signature of a feedback that runs fast: the ILFD has left its window and runs free above the target.

So the suspect is narrower than the hold itself: the detector is enabled by cp_en together with the pump, and during the hold it holds UP while the waking pump's UP current is briefly reversed. A detector held in reset until the release, with the pump's bias woken ahead of it, would remove this, but the pump and the detector share cp_en today, so it needs a separate enable. This was not built or run.

## Fix

None yet. The rows logic_bench_corners and logic_bench stay on the pending list with this case named.

## Run

Whole `.ci/run` on a clean clone of 78055f1 (2026-12-22), bench logic at ss; the two reruns at ss on that commit, the second with the lock entry change of the sequencer reversed in a scratch copy.
