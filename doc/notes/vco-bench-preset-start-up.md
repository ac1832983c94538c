# VCO benches at the preset, and start-up

## Seen

Benches vco_bank and vco_drift chose the band at vctrl 0.85 V at every corner. The logic's band search runs at the preset of the bias leaf (RPRE1 and RPRE2), which is a fixed share of vdd, so the benches did not apply the logic's own band choice at ss and ff.

Bench vco_bank also took every frequency from a window of a staircase run without asking whether the tank oscillated there. At ss and 125 C, band 15 at vctrl 0.45 V does not start, and f_low_ghz at ss (4.103 GHz) was read from the tank ringing down after the kick.

## Cause

The mid-window level was typed into both benches as 0.85 V, which is the preset at tt only. The frequency of a window is taken from zero crossings, which a decaying ring gives as readily as a running oscillator.

## Fix

Both benches measure the preset in their own deck, from v(vpreset) of the bias leaf in an operating point of the vco_bank circuit (vco_drift takes it at -40 and 125 C). The level is rounded to 1 mV, and it replaces 0.85 V wherever the band is chosen or the bank is taken at mid window. The local gain figures stay at 0.55, 0.85 and 1.15 V.

| Corner | vpreset_v |
|---|---|
| tt | 0.850 |
| ss | 0.807 |
| ff | 0.893 |

Bench vco_drift gives the same preset at -40 and 125 C at each corner.

Bench vco_bank judges every measured point. The differential swing of each half cycle is taken from the extremes, refined on a parabola, and the growth rate is the slope of the least-squares line through the log of the swings in the window. It resolves about 0.1 %/ns, against the -3.2 %/ns of band 15 at ss and 0.45 V. A point whose swing grows in its staircase window oscillates. The swing can also fall there while the tank re-settles to a smaller swing after a vctrl step (every band at 0.45 V after the preset does so at tt), so each point that does not grow is run again alone, from a 1 mA kick that starts the swing at a few percent of its final value, and judged from 0.5 to 1.5 ns. From such a small swing it grows only if the pair's small-signal gain beats the tank loss. A point that does not start gives no frequency, so f_low_ghz, f_high_ghz, overlap_pct and step_span_ratio come from the points that oscillate, and a band spans its lowest and highest level that does.

The bench prints points_not_started over every band and level, and bands_not_started, the count of bands that the search counts at the preset or can pick for a target from 4.72 to 4.88 GHz there, and that fail to start at any measured level. Row vco_band_start holds bands_not_started at 0.

A pair narrowed from 18 to 15 um fails the row at ss. The vco_bank bench script on a copy of the ss netlist with that pair gives points_not_started = 19 and bands_not_started = 6 (bands 10 to 15 do not start at the preset), and then stops, because band 10 starts at one level only and has no span.

## Start-up of the kept design

Growth from the 1 mA kick of the points whose staircase window did not grow (schematic, vco_bank at ss).

| Band at 0.45 V, ss | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|
| Growth (%/ns) | +18.1 | +12.8 | +9.5 | +4.7 | +1.1 | -3.2 |

Band 15 at ss also starts at the preset (+5.0 %/ns) and at 1.25 V. It is the only point that does not start at any corner. At ss the search picks bands 1 to 4, so band 15 is neither picked nor near a pick, and bands_not_started is 0 at every corner. At tt the slowest start at 0.45 V is band 15 with +93 %/ns, and at ff band 15 with +179 %/ns.

## Figures

Schematic with the extracted ILFD as load, before (band at 0.85 V, every window taken as a frequency) and after (band at the preset, start-up judged).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vco_bank f_low_ghz | 4.336 | 4.336 | 4.103 | 4.144 | 4.596 | 4.597 |
| vco_bank f_high_ghz | 5.251 | 5.251 | 5.022 | 5.022 | 5.507 | 5.507 |
| vco_bank overlap_pct | 51.88 | 51.88 | 50.59 | 50.74 | 54.93 | 54.89 |
| vco_bank step_span_ratio | 0.560 | 0.560 | 0.628 | 1.357 | 0.567 | 0.569 |
| vco_bank points_not_started, bands_not_started | | 0, 0 | | 1, 0 | | 0, 0 |
| vco_bank band_nearest, band_4p72, band_4p88 | 7, 8, 5 | 7, 8, 5 | 3, 4, 1 | 2, 4, 1 | 12, 14, 10 | 12, 14, 10 |
| vco_bank kvco_4p72_mhz_v, kvco_4p88_mhz_v | 178.5, 183.8 | 178.5, 183.8 | 214.2, 211.8 | 214.2, 211.8 | 159.3, 168.3 | 159.3, 168.3 |
| vco_bank cpu_s | 54.6 | 71.6 | 49.0 | 64.8 | 71.0 | 96.2 |
| vco_drift vctrl_low_v | 0.632 | 0.632 | 0.546 | 0.490 | 0.622 | 0.656 |
| vco_drift vctrl_high_v | 1.061 | 1.061 | 1.119 | 1.079 | 1.6 (missed) | 1.6 (missed) |
| vco_drift drift_mhz | +5.1 | +5.1 | +31.1 | +33.4 | -9.5 | -11.1 |
| vco_drift cpu_s | 80.6 | 90.0 | 63.2 | 69.6 | 92.0 | 93.8 |

At ss f_low_ghz now comes from band 14 at 0.45 V, and the short span of band 15 (0.807 to 1.25 V) raises step_span_ratio. The start-up deck (16, 17 and 14 points at tt, ss and ff) took 18.1, 12.9 and 35.3 s of analysis time in a second run of the same code, most at ff, where settled windows fall by a few hundredths of a percent a ns and are run again. cpu_s is the analysis time on a shared machine, and repeated runs of the same decks differed by up to 40 % (ff gave 96.2 s and then 133.2 s, with the main deck at 82.0 s against 59.4 s before).

Bench vco_drift misses vco_drift_high at ff with the band chosen at the preset, as the note "VCO drift row missed at ff once the tank is settled" foresaw. vctrl_low_v at ss falls to 0.490 V, which still meets the row's 0.45 V. At ff the bands chosen at -40 C cannot reach the top of their share at 125 C and 1.25 V.

| Band chosen at -40 C, ff | Target | Highest at 125 C, 1.25 V | Short by |
|---|---|---|---|
| 11 | 4.8697 GHz | 4.8597 GHz | 10.0 MHz |
| 12 | 4.8222 GHz | 4.8119 GHz | 10.3 MHz |
| 13 | 4.7759 GHz | 4.7677 GHz | 8.2 MHz |
| 14 | 4.7323 GHz | 4.7255 GHz | 6.8 MHz |

The 140 ohm tail resistor of attempt 3 in that note left 2.3 to 5.3 MHz here, and it was not kept for the reasons given there.

## Attempt at band 15 at ss

The pair (M1, M2) was widened from 18 to 20 um (nf from 9 to 10), which raises its transconductance by about a tenth. Single-level runs from the 1 mA kick at ss and 125 C on band 15 at 0.45 V gave -3.2 %/ns at 18 um, +12.3 %/ns at 20 um and +26.9 %/ns at 22 um. Tried in the same way, bank switches 1.25 times as wide gave +1.2 %/ns, 30 ohm under the pair -1.2 %/ns and a 800 um tail -2.1 %/ns.

The 20 um pair was run in both benches at every corner.

| Corner | f_low_ghz, f_high_ghz, overlap_pct | Kvco at 4.72 and 4.88 GHz (MHz/V) | points_not_started | vctrl_low_v, vctrl_high_v | drift_mhz |
|---|---|---|---|---|---|
| tt | 4.334, 5.238, 50.92 | 171.8, 177.9 | 0 | 0.649, 1.134 | +0.4 |
| ss | 4.099, 5.009, 47.91 | 197.8, 194.1 | 0 | 0.489, 1.075 | +30.4 |
| ff | 4.591, 5.492, 54.25 | 155.8, 165.3 | 0 | 0.634, 1.6 (missed) | -14.3 |

Band 15 at ss and 0.45 V then grows at +12.3 %/ns from the kick, and the VCO current at ss rises from 2.90 to 3.01 mA. The added pair capacitance lowers Kvco at the chosen bands by 3 to 4 % at tt, 8 % at ss and 2 % at ff, which would help the loop bandwidth. The change is not kept, because the band falls further on heating at ff (drift -14.3 MHz against -11.1 MHz) and vco_drift_high at ff moves further out. Bands 11 to 14 chosen at -40 C end 12.3 to 15.6 MHz short of the top of their share at 125 C and 1.25 V, against 6.8 to 10.3 MHz with the 18 um pair. The overlap at ss also falls from 50.74 to 47.91 %. Every change that helps the start at ss and 125 C adds gain or current to the tail at ff and 125 C as well, which is the trade described in the note "VCO drift row missed at ff once the tank is settled".

## Run

`signoff sim signoff/shelq.toml vco_bank --corner CORNER` and `signoff sim signoff/shelq.toml vco_drift --corner CORNER` at tt, ss and ff, before and after the bench change and on the attempt, schematic netlists. The single-level start-up runs used the start-up run of the VCO library on the vco_bank circuit with the ss corner files of the vco_bank run, on copies of the netlist with the changed values.
