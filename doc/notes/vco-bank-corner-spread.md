# VCO bank missed its lowest band at ff

## Seen

The first complete bank (2 nH coil, 18 um varactors, 2.95 um LSB MIM, 19 um fixed MIM on each side) covered 4.58 to 5.21 GHz at tt with 42.7 % least overlap. At ff the lowest frequency was 4.869 GHz, above the 4.72 GHz row, and at ss the highest was 4.952 GHz, close to the 4.88 GHz row. The runs were the vco_bank bench (schematic) at tt, ss and ff.

## Cause

The fixed MIM capacitors make about 80 % of the tank capacitance, so the cap corners of the MIM move the whole bank together. With the device corners and the shift of the tank common mode on top, the bank moved by -5 % at ss and +6 % at ff against tt, while the bank range in the architecture (about 4.45 to 5.15 GHz) allows about 3.5 % each way. A 4 nH coil with a smaller fixed MIM was tried to reduce that share. At tt it gave a 2.8 V differential peak, a tank common mode of 1.33 V and 5.2 mA in the VCO, and the band tuning collapsed, so it was dropped.

## Fix

The varactor span and the MIM step were both widened by about 1.3 times (22.5 um varactors, 3.44 um LSB MIM) and the fixed MIM was set to 19 um, so that the bank covers 4.36 to 5.18 GHz at tt. Every row is met at every corner, at the cost of a Kvco about 1.6 times the 87 MHz/V given at tt in the architecture, frequency plan and loop, as described in the note "VCO gain not flat over the window".

| Corner | f_low (GHz) | f_high (GHz) | Least overlap (%) | Step to span | Kvco at 0.55, 0.85, 1.15 V (MHz/V) | Band | Tank peak, diff (V) | Centre tap, mean (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.364 | 5.179 | 37.3 | 0.64 | 129, 139, 75 | 6 | 1.50 | 1.00 |
| ss | 4.141 | 4.930 | 53.1 | 0.72 | 136, 210, 74 | 1 | 0.82 | 1.16 |
| ff | 4.655 | 5.440 | 38.8 | 0.78 | 113, 109, 60 | 12 | 1.60 | 0.91 |

The table comes from `signoff sim signoff/shelq.toml vco_bank --corner CORNER` on the schematic netlists with the bias leaf.
