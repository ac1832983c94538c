# Pump and bias weighting in the noise budget

The noise budget multiplied the whole current density of the pump and of the bias leaf (from the .noise run with UP and DN both on) by the reset overlap's share d of the reference period, 0.0525 at tt. Only white noise, folded over the reference harmonics, reaches vctrl as d times its density. Noise slower than the reference adds a charge of d times itself in every period, so its density reaches vctrl as d squared. The pump's flicker noise was therefore counted 1/d (12.8 dB) too strongly, and it set the jitter estimate.

## Fix

Each of the two densities is now split into a white level and an excess below the reference. The budget input carries the share, the white level (`white_a2`) and the excess table (`excess_a2`) for each source, and model/noise_budget.py weights the white level by d and the excess by d squared. It prints each part as `pump_white_fs` and `pump_excess_fs` (likewise for the bias).

The white level is not read at one frequency, because the pump's density still falls by a factor of six between the reference and 1 GHz. It is the mean of the density at the reference harmonics, each weighted by sinc^2(pi m d) of a rectangular overlap. With that level, d times the white part plus d squared times the excess equals d squared times the in-band density and its aliases summed, each alias through the overlap's sinc^2. The pump's .noise sweep now runs to 10 GHz, past the overlap's first null at 2.9 GHz, and the split fails when the table ends short of it. Where the density lies below its white level (the bias below about 35 MHz), the excess is held at zero, which overstates that source by at most a share d of its white power.

The bias leaf's density rises with frequency to a peak near the reference. Its noise reaches vctrl through the pump's current sources, so it is gated like the pump's own. The pump deck of the bench run at tt was rerun by hand with UP and DN both off, and the bias's density at vctrl then fell at least 100 times in the band and 40 times at 100 MHz, and the pump's at least 270 times in the band.

## Figures

Both columns are model estimates on the schematic blocks at tt, band 7, vctrl 0.970 V, loop bandwidth 3.89 MHz. Before is the last whole sign-off run, after is `signoff sim signoff/shelq.toml model --corner tt` on the corrected budget (656 s of ngspice CPU for the bench).

| Source | Before (fs) | After (fs) |
|---|---|---|
| pump | 1468 | 466 (white 332, excess 327) |
| dividers | 183 | 183 |
| reference | 167 | 167 |
| bias | 15 | 115 (white) |
| filter | 71 | 71 |
| vco | 44 | 44 |
| output | 44 | 44 |
| jitter_ps | 1.491 | 0.549 |

The pump's white level is 3.0e-22 A^2/Hz against 8.9e-22 A^2/Hz at the reference itself, and the bias's 3.6e-23 A^2/Hz. The pump still leads, now with its white and flicker parts about equal, and the bias moves from last to fourth. The estimate meets the 1.2 ps stretch row but not the architecture's 450 fs budget, which the pump and detector line (480 fs against 250 fs) still exceeds.
