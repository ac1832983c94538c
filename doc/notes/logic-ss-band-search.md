# Band search at ss judged at the wrong control voltage

## Seen

In the logic bench at ss with 512-cycle windows, both cold starts missed. At 147.5 MHz the logic ended in band_fail with code 2, while the bench's restatement of the rule on the model gave band 4. At 152.5 MHz the logic chose band 0 where the bench gave band 1, lock timed out, and the cold start repeated until the host's 600 us limit (28 ILFD counts, lost_lock set).

## Cause

The bench predicted the band counts from the bank's fit at vctrl 0.85 V. The band search runs at the preset, which follows the supply and is 0.807 V at ss (1.71 V), so every band sits about 8.4 MHz lower than the bench assumed. At 147.5 MHz this puts band 4 at 28.2 MHz below the free-running frequency of code 2, measured at the ILFD output, against a half locking range of 27.1 MHz. The ILFD is pulled there and counts 513 instead of about 511, so the locked run (532 down to 515) ends short of the target of 512. The rule then sets band_fail, which is the correct outcome. At 152.5 MHz the preset puts band 0 and band 1 at 515 and 509 counts, both 3 from the target. The rule keeps the lower band on a tie, and the uncounted fractions (514.6 and 509.1) also favour band 0.

The lock failure at 152.5 MHz is not a band choice fault. Band 0 places the ILFD input 22.1 MHz above the free-running frequency, 5.0 MHz inside the edge. At lock entry the first feedback edge came 1.0 ns after the reference edge, so UP put about 0.16 V on C2. With the ss Kvco of 196 MHz/V this moves the ILFD input by about 7.7 MHz, past the edge. The pulled ILFD then runs slower than the reference divided down, so UP wins every cycle and vctrl stops at the pump's upper limit (1.56 V, VCO at 5.0 GHz). Every rerun of the cold start chooses the same band and fails the same way.

The lag is the release latency. Seven ILFD cycles and the divider delay (5.71 and 0.76 ns) nearly fill one reference period (6.56 ns), so the first feedback edge lags by about the delay from the clk edge to div_rst. The bench gives the logic's outputs 1 ns, which matches the kit's ss figures (clk to Q of sky130_fd_sc_hd__dfrtp_1 at ss, -40 C and 1.60 V is 0.6 to 0.75 ns at small loads, before the clock and output buffers). With the same deck, band 1 locked 0.96 us after the pump was enabled, and band 0 locked in 0.88 us when the output delay was cut to 0.3 ns.

## Fix

The bench now evaluates each band at the fitted preset voltage with the fitted Kvco and its curvature (logic::vco_frequency) and applies the ILFD's locked, pulled and free behaviour through logic::ilfd_output. Both procedures have tests with known answers. A cold start case now misses when the rule on the model refuses to lock, and prints the band counts at the preset. A case that does not lock prints how far the chosen band puts the ILFD from its free-running frequency. The logic's rule was not changed. Both ss cases still miss until the ILFD's locking range at ss covers the band at the preset with room for the lock entry step. In a scratch copy of the ss fit with the half range raised from 27.1 to 34 MHz, and nothing else changed, the logic chose band 4 at 147.5 MHz and band 0 at 152.5 MHz, as the rule on the model did, and both locked (0.96 and 0.93 us after the pump was enabled). A feedback divider whose first edge comes one ILFD cycle earlier after release would also remove most of the step, because the release latency and the divider delay together are close to one ILFD cycle.

## Run

`signoff sim signoff/shelq.toml logic`, cases cold_ss_147 and cold_ss_152, and scratch reruns of the cold_ss_152 deck with code 2 written and band 0 or band 1 written, with the logic's output delay at 1 ns and at 0.3 ns, and both cases on a scratch copy of the ss fit with a 34 MHz half range.
