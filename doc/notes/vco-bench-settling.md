# VCO benches measured the tank before it settled

## Seen

Bench vco_bank at tt took 466.9 s of CPU for 144 runs (16 bands at nine vctrl levels), and 19 to 28 minutes a corner inside the whole run. Each run started the tank with a 1 mA, 50 ps kick into one side and took its frequency from 2 to 4 ns. Runs of the same circuit to 6 ns (bands 0, 8 and 15 at 0.45 and 1.25 V, tt, schematic) showed that the tank was still settling in that window.

| Band, vctrl | 2 to 4 ns after a 1 mA kick | 5 to 6 ns (settled) |
|---|---|---|
| 0, 0.45 V | 5113.3 MHz | 5117.2 MHz |
| 8, 0.45 V | 4637.5 MHz | 4656.9 MHz |
| 15, 0.45 V | 4310.9 MHz | 4335.0 MHz |
| 15, 1.25 V | 4444.8 MHz | 4454.1 MHz |

The differential swing of band 15 at 0.45 V grew from 0.06 V to 0.97 V over 5 ns. The error differed from level to level, so the local Kvco at 0.85 V of the picked bands read about 20 % high (220.5 and 211.1 MHz/V for 4.72 and 4.88 GHz, against 180 and 185 MHz/V once settled), and the band nearest 4.8 GHz was band 6 where the settled tank gives band 7.

## Cause

The 1 mA kick starts the tank at about 5 % of its final swing, and the swing grows with the small excess gain of the pair, slowest on the high bands and at ss.

## Fix

- The kick is 10 mA, which starts the swing at about half its final value. The tank is then within 3 MHz of its settled frequency from 2.5 ns.
- One run holds up to four vctrl levels of a band. vctrl is stepped with a 0.1 ns ramp, and the next window starts 0.3 ns after the ramp. A staircase of 0.85, 0.45 and 1.25 V gave every level within 1 MHz of a settled run of its own (bands 0, 8 and 15).
- Each window is 0.8 ns long (at least three cycles). The step is 50 points a cycle at 4.8 GHz (4.17 ps), which lowers every frequency by about 2 MHz against 3.5 ps.
- vco_bank runs every band at 0.85, 0.45 and 1.25 V in one run a band, then 0.65 to 1.05 V on the band nearest 4.8 GHz and 0.75 and 0.95 V on the bands picked for 4.72 and 4.88 GHz. The kvco_mid_min_mhz_v and kvco_mid_max_mhz_v figures are gone, kvco_spread_pct is taken on the band nearest 4.8 GHz, and kvco_bands.txt holds the gain across the window for every band.
- vco_drift runs bands 0, 5, 10 and 15 at 0.85 V and each temperature, then every band whose straight-line estimate lies within two of the largest band steps of 4.72 to 4.88 GHz. A band further out owns no share of the reference range, and the bench stops if a band that bounds a share was not run. The bands a case needs are run at 0.45, 0.65, 1.05 and 1.25 V in one run, and only the cases within 0.05 V of the lowest or highest vctrl are refined to 0.5 MHz. A case out of the window is printed as 0.3 or 1.6 V, so its row fails.

| Figure, tt | Before | After |
|---|---|---|
| vco_bank f_low_ghz, f_high_ghz | 4.311, 5.255 | 4.336, 5.251 |
| vco_bank overlap_pct | 54.2 | 51.88 |
| vco_bank band_nearest, band_4p72, band_4p88 | 6, 8, 5 | 7, 8, 5 |
| vco_bank kvco_4p72_mhz_v, kvco_4p88_mhz_v | 220.5, 211.1 | 178.5, 183.8 |
| vco_bank kvco at 0.55, 0.85, 1.15 V, nearest band (MHz/V) | 190.9, 211.1, 137.5 | 161.7, 179.4, 116.7 |
| vco_bank cpu_s | 466.9 | 65.8 |
| vco_drift vctrl_low_v, vctrl_high_v | 0.677, 1.03 | 0.632, 1.061 |
| vco_drift drift_mhz | 5.75 | 5.11 |
| vco_drift cpu_s | 482.6 | 107.3 |

At ss vco_bank gives 4.103 GHz, 5.022 GHz and 50.59 % (79.6 s of CPU), and vco_drift 0.546 to 1.119 V (88.6 s). At ff vco_bank gives 4.596 GHz, 5.507 GHz and 54.93 % (85.7 s), and vco_drift misses its high row, as described in the note "VCO drift row missed at ff once the tank is settled". The overlap at ss was 61.8 % in the whole run before, on frequencies that were furthest from settled at that corner.

The drift rows moved because the shares of the reference range come from the band frequencies at 0.85 V, which were up to 10 MHz low before at the band nearest 4.8 GHz. The targets at the ends of the shares moved by up to 10 MHz with them (4.7363 to 4.7465 GHz for band 7 chosen at -40 C).

## Run

`signoff sim signoff/shelq.toml vco_bank --corner tt` and `signoff sim signoff/shelq.toml vco_drift --corner tt` before and after, schematic with the extracted ILFD as load. The settling runs used the vco_bank circuit of the shared VCO library with the same corner files, run to 6 ns from t = 0.
