# Attempts at the VCO drift rows

The rows vco_drift_low and vco_drift_high ask that the band which the calibration picks at one end of the temperature range (-40 or 125 C) holds the target at the other end within the tuning window of 0.45 to 1.25 V. Each half of the window must therefore cover half the widest band step, the count error of the band search and the drift of the band between the two temperatures.

## First cut

The first-cut VCO (800 um tail, 16 um pair, 22.5 um varactors) missed both rows at every corner, as recorded in the note "VCO band chosen at one temperature loses lock at the other". At tt the band chosen at -40 C for 4.80 GHz could not reach the target at 125 C below 1.6 V.

## Design sweeps

Each change was first tried in a scratch deck with the vco_bank circuit (the bias leaf, both buffers and their next stages), on the band nearest 4.8 GHz, at -40 and 125 C and vctrl 0.45, 0.85 and 1.25 V. The upper half is the tuning from 0.85 to 1.25 V at 125 C, which the band chosen cold needs when the band falls on heating. The drift is taken at 0.85 V from -40 to 125 C.

| Change from the first cut | Corner | Upper half at 125 C (MHz) | Drift (MHz) | Result |
|---|---|---|---|---|
| none | tt | 39 | -21 | upper half short |
| tail current held at 4 mA by an ideal source (diagnosis only) | tt | 33 | +4 | drift comes from the tail current, which rises 70 % from -40 to 125 C |
| tail 640 um | tt | 33 | -8 | upper half short |
| varactors 31.5 um | tt | 49 | -24 | upper half short |
| tail 640 um, varactors 31.5 um | tt, ss, ff | 46, 50, 34 | -1, +39, -25 | ff short, ss swing 0.31 V at 0.45 V |
| tail 640 um, varactors 31.5 um, 25 ohm under the pair | ff | 51 | -28 | ff short |
| as above, with a 100 ohm tail resistor | ff, ss | 48, 64 | -11, +47 | ss swing 0.25 V at 0.45 V |
| tail 640 um, varactors 31.5 um, pair 24 um, 40 ohm under the pair | ss, ff | 45, 34 | +19, -38 | ff short |
| varactors 31.5 um, pair 18 um, tail 720 um, 40 ohm under the pair, 120 ohm tail resistor | ss, ff | 65, 40 | +36, -7 | kept |

## Bench runs

The kept design was then run in the vco_drift bench, which takes every band the count can pick for any target from 4.72 to 4.88 GHz and finds the vctrl of the two targets at the ends of each band's share. The figures come from `signoff sim signoff/shelq.toml vco_drift --corner CORNER` on the schematic netlists.

| Corner | vctrl_low_v (V) | vctrl_high_v (V) | drift_mhz | cpu_s |
|---|---|---|---|---|
| tt | 0.691 | 1.006 | +6.3 | 476 |
| ss | 0.636 | 1.090 | +31.8 | 382 |
| ff | 0.653 | 1.101 | -6.1 | 509 |

Both rows are met at every corner with at least 0.15 V to spare.

## Wider bank for the band search

The bank was widened by about 27 % a step for the band search at the preset (note "Band search at ff misses 4.72 GHz"), and the varactor was reduced for the loop gain (note "Attempts at the VCO gain at the operating point"). With the wider steps, vco_drift_high at ff is missed. The binding case is the band chosen at -40 C for the top of its share, evaluated at 125 C, where the ff curve flattens above about 1.1 V.

| Design | Corner | vctrl_low_v (V) | vctrl_high_v (V) | drift_mhz | Run |
|---|---|---|---|---|---|
| varactor 22 um, switches as before | ss, ff | 0.582, 0.547 | 1.148, out of reach | +17.3, -6.6 | bench script on the changed netlist with the signoff header |
| varactor 28 um, switches as before, fixed MIM 18.00 um | ff | 0.622 | 1.207 | -4.9 | as above |
| varactor 28 um, switches 1.5 times, fixed MIM 17.89 um (kept) | ss | 0.613 | 1.117 | +27.1 | `signoff sim signoff/shelq.toml vco_drift --corner ss` |
| as above | ff | 0.611 | 1.393, missed | -7.8 | `signoff sim signoff/shelq.toml vco_drift --corner ff` |

In the kept design, band 11 chosen at -40 C must reach 4.8700 GHz at 125 C and needs 1.393 V. The wider switches were needed for start-up at ss (note "VCO band 15 did not start at ss after the bank was widened"), and their off-state capacitance moved the shares of the bands enough to lose the 0.04 V that the design with the narrower switches had left.

A varactor of 31.5 um with the wider switches and a fixed MIM of 17.80 um gave 0.643 to 1.199 V at ff (drift -6.6 MHz, bench script on the changed netlist with the ff header of signoff), and band 1 at ss stayed at 4.886 GHz at the preset. That design holds the row at ff but raises Kvco at the operating point by about 12 %, and its vco_bank and vco_drift runs at tt and ss are not made yet.
