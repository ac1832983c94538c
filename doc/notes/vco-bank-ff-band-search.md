# Band search at ff misses 4.72 GHz

## Seen

Bench model at ff stopped in the band search at 147.5 MHz: with the ILFD at code 6, the sixteen bands at vctrl 0.85 V ran from 4.756 to 5.396 GHz, so the target of 4.72 GHz lay below the lowest band. The logic's rule counts the bands at the preset and sets band_fail when the run does not bracket the target, so a part at ff could not lock to a 147.5 MHz reference. At ss the same bank had only band 0 (4.9005 GHz) above 4.88 GHz, so the search at 152.5 MHz would have picked an end band.

## Cause

The bank was resized for the drift rows and for the off-node bias, and its span at the preset was too narrow for the corner spread. The fixed MIM capacitors carry most of the tank capacitance, so the MIM corners move the whole bank together (the same band is about 10 % higher at ff than at ss). The bank at the preset must reach from one band below 4.72 GHz at ff to one band above 4.88 GHz at ss, so it needs a frequency ratio of about 1.19 between band 0 and band 15, where it had 1.13 to 1.15. Bench vco_bank still met vco_band_low (4.688 GHz at ff) because that row takes the whole tuning window.

## Fix

Every bank MIM side was raised by 1.125 times (4.03, 5.47, 7.63 and 10.72 um), which widens each step by about 27 %, and the fixed MIM was reduced from 18.35 to 17.89 um to re-centre the bank. The varactor was reduced from 31.5 to 28 um at the same time, as described in the note "Attempts at the VCO gain at the operating point", and the switches were widened by 1.5 times, as described in the note "VCO band 15 did not start at ss after the bank was widened". Bench vco_bank now prints the lowest and highest band frequency at 0.85 V and the margin at each target, which is the count of bands on the short side of the target less one. A margin of at least 1 means that the band nearest the target has a neighbour on each side.

| Corner | f_low_preset_ghz | f_high_preset_ghz | margin_4p72_bands | margin_4p88_bands | band_4p72 | band_4p88 |
|---|---|---|---|---|---|---|
| tt | 4.376 | 5.199 | 7 | 5 | 8 | 5 |
| ss | 4.172 | 4.957 | 3 | 1 | 4 | 1 |
| ff | 4.662 | 5.456 | 1 | 4 | 14 | 10 |

The wider step brings the largest step at the preset to 14.9 counts at ss (13.8 at ff) at 4.6875 MHz a count, between band 0 and band 1. The search accepts a run of bands whose counts fall by 4 to 16 a band, so this step has about one count of margin. At 147.5 MHz a count is 4.61 MHz and the same step is 15.2 counts. At ss band 1 lies 7 MHz above 4.88 GHz at the preset in the 2 to 4 ns window of the bench, and about 19 MHz above it once the swing has settled.

## Run

Before the fix, the whole `.ci/run` on a clean clone (bench model at ff). After it, `signoff sim signoff/shelq.toml vco_bank --corner CORNER` on the schematic netlists.
