# Band search ends in band_fail when the last locked band lies short of the target

## Seen

Cases band_short_147 and band_short_152 place the last locked band of the band search just short of the target at 147.5 and 152.5 MHz, with the next band outside the ILFD window. On the logic without an end-band rule both ended in band_fail at tt, ss and ff, which is what the rule on the model gave, and both missed because they need lock. At tt the model's band counts at the preset (2048-cycle windows, target 2048) were:

| Case | Locked run | Short band | Pulled band beside it |
|---|---|---|---|
| band_short_147 | bands 6 to 8: 2103, 2079, 2056 | 8, 8 counts above the target | 9: 2057 |
| band_short_152 | bands 5 to 8: 2039, 2016, 1993, 1971 | 5, 9 counts below the target | 4: 2038 |

## Cause

The band search chose a band only when a locked run brackets the target, so a locked band had to lie at or beyond each reference-end target, one band step outside what the ILFD rows guarantee.

## Construction of the cases

The fitted window at tt reaches 91 MHz below 4.72 GHz and 82 MHz above 4.88 GHz, more than the band steps there (51 and 58 MHz), so no placement of the bank leaves a band short of either target. The cases therefore cut the window at the ILFD rows' edge on the target's side (4.70 or 4.90 GHz). The ILFD target register is set to the count of one code, so that the calibration chooses it: among the codes whose cut window is at least 150 MHz wide, the one that holds the target furthest inside, up to the rows' own 20 MHz, then the widest. The bank is scaled (vco_scale) within the range that keeps the band above the gap inside the window and the band below it outside, at the scale that leaves the most counts between the short band and the target, between the target and the largest step of its run, and between the step to the pulled band and the steps of a locked run.

| Corner | Case | Code (free) | Window edge | Bank scale | Short band, counts short | Largest run step | Step to the pulled band |
|---|---|---|---|---|---|---|---|
| tt | band_short_147 | 1.1989 GHz | 4.7000 GHz | 1.00245 | 8, 8 | 24 | -1 |
| tt | band_short_152 | 1.1989 GHz | 4.9000 GHz | 0.99361 | 5, 9 | 23 | -1 |
| ss | band_short_147 | 1.2041 GHz | 4.7038 GHz | 0.99590 | 3, 11 | 28 | -3 |
| ss | band_short_152 | 1.2041 GHz | 4.9000 GHz | 1.00634 | 2, 9 | 27 | -1 |
| ff | band_short_147 | 1.2155 GHz | 4.7000 GHz | 0.99662 | 13, 7 | 21 | -2 |
| ff | band_short_152 | 1.1800 GHz | 4.9000 GHz | 1.00324 | 11, 9 | 20 | -1 |

At ss the fitted window of code 2 ends at 4.7038 GHz, 16 MHz inside the target at 147.5 MHz, and no cut is needed. The first placement counted over 1024 cycles and cut the window symmetrically about the calibrated code. At ff and 152.5 MHz that left a window of 76 MHz, one locked band, and the pulled band beside it two counts from the steps of a run, so a count off by one either way could have made a bracket. The window and the code are chosen as above since then, and the cases count over 2048 cycles.

## Fix

The end-band rule of the logic: a run's end band is accepted when the target lies beyond it by at most the largest step within the run. With it, band_short_147 locked at tt, ss and ff (0.91, 0.89 and 0.89 us after the pump was enabled) on the band that the rule on the model gives, and band_short_152 locked at ss (0.87 us). At tt and ff band_short_152 chose the right band and then lost the ILFD at lock entry (note on the lock entry kick).

## Run

`signoff sim signoff/shelq.toml logic --corner tt` (and ss, ff, each in its own output folder), model fitted in the same run, before the end-band rule; then the two cases on scratch copies with the end-band rule in the logic and in logic::choose_band.
