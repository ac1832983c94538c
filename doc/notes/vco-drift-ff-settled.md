# VCO drift row missed at ff once the tank is settled

## Seen

With the settled VCO benches (note "VCO benches measured the tank before it settled"), vco_drift at ff prints vctrl_high_v = 1.6 V, so the row vco_drift_high is missed. Three bands chosen at -40 C cannot reach the top of their share of the reference range at 125 C inside the window. This design (31.5 um varactors, a fixed MIM of 17.80 um, 120 ohm of tail resistor and 40 ohm under the pair) is the first attempt at the row on the settled bench.

| Band chosen at -40 C | Target | Highest at 125 C, 1.25 V |
|---|---|---|
| 11 | 4.8625 GHz | 4.8597 GHz |
| 12 | 4.8151 GHz | 4.8119 GHz |
| 13 | 4.7689 GHz | 4.7677 GHz |

The same bench before the change printed 1.199 V at ff in the whole run, and vctrl_low_v moved from 0.618 to 0.546 V at ss. At tt the figures are 0.632 and 1.061 V, at ss 0.546 and 1.119 V, and vctrl_low_v at ff is 0.622 V.

Runs of 6 ns with a window from 5 to 6 ns, one level each, agree with the bench within 0.4 MHz at ff: band 10 at -40 C and 0.85 V gives 4881.69 MHz (bench 4881.37), band 11 at -40 C and 0.85 V 4834.59 MHz (bench 4834.24), and band 11 at 125 C and 1.25 V 4859.51 MHz (bench 4859.67). The share of band 11 ends one count above the midpoint to band 10, at 4862.8 MHz, which band 11 does not reach at 125 C.

## Cause

The VCO design itself. The upper half of the window at 125 C on the ff bands adds too little, because the curve flattens above about 1.1 V (about 13 MHz from 1.05 to 1.25 V on band 11), as described in the note "Attempts at the VCO drift rows". The previous pass at ff rested on frequencies taken while the tank was still growing, which were up to 25 MHz low and differed from level to level.

## Attempt 2: more resistance under the pair

At ff the tail current of band 11 at vctrl 0.85 V rises from 3.30 mA at -40 C to 4.63 mA at 125 C, and ct from 0.953 to 1.188 V, so the varactors sit further into accumulation when hot and the band falls by 9.8 MHz. The resistor under the cross-coupled pair (R25 to R28) was raised from 40 to 60 ohm (L from 1.53 to 2.94 um). This lifts ct by 20 ohm times the tail current, and the extra drop takes the tail further out of saturation at ff and 125 C, where it caps the current.

| Corner | vctrl_low_v (V) | vctrl_high_v (V) | drift_mhz | Kvco at 4.72 and 4.88 GHz (MHz/V) | Band search margins at 4.72 and 4.88 GHz |
|---|---|---|---|---|---|
| tt | 0.614 | 1.066 | +9.5 | 187.4, 192.4 | 7, 4 |
| ss | 0.533 | 1.128 | +36.7 | 234.5, 235.7 | 3, 1 |
| ff | 0.651 | 1.131 | -5.0 | 165.9, 172.4 | 1, 5 |

The row is met at every corner, and vco_bank meets f_low, f_high and overlap at every corner (4.328, 4.101 and 4.589 GHz, 5.249, 5.025 and 5.505 GHz, 54.4, 54.7 and 56.7 %). The change is not kept for two reasons. Kvco at the chosen bands rises by 5 % at tt, 9 to 11 % at ss and 2 to 4 % at ff, which widens the loop bandwidth that is already above its row. At ss and 125 C the higher ct leaves the tail less headroom, so the VCO current falls from 2.88 to 2.70 mA, and band 15 at vctrl 0.85 V, started by a 1 mA kick, grows only from 0.038 to 0.048 V between 1 and 15 ns, where the design before the change grows from 0.042 to 0.099 V.

## Attempt 3: larger tail resistor (not kept)

The tail resistor (R21 to R24) was raised from 120 to 140 ohm (L from 7.18 to 8.60 um). The resistor caps the tail current only where the current is highest, so at ff and 125 C the current of band 11 at 0.85 V falls from 4.63 to 4.39 mA, ct from 1.188 to 1.154 V and the differential amplitude from 1.68 to 1.61 V, while the figures at -40 C stay within 0.5 %. The band then falls by 4.1 MHz on heating instead of 9.8 MHz. The tuning from 0.85 to 1.25 V at 125 C is about the same as before (34.6 MHz on band 11), so the gain comes from the drift and not from the flattening.

| Corner | vctrl_low_v (V) | vctrl_high_v (V) | drift_mhz | Kvco at 4.72 and 4.88 GHz (MHz/V) | Band search margins at 4.72 and 4.88 GHz |
|---|---|---|---|---|---|
| tt | 0.611 | 1.062 | +10.6 | 180.5, 185.2 | 6, 5 |
| ss | 0.537 | 1.140 | +35.9 | 217.4, 217.1 | 3, 1 |
| ff | 0.658 | 1.191 | -3.8 | 160.0, 168.9 | 1, 4 |

Both drift rows are met at every corner, with 0.059 V to spare at the top (ff) and 0.087 V at the bottom (ss). Bench vco_bank gives 4.336, 4.105 and 4.597 GHz for f_low, 5.252, 5.025 and 5.508 GHz for f_high and 52.1, 50.8 and 55.0 % overlap at tt, ss and ff. Kvco at the chosen bands rises by 1.1 and 0.8 % at tt, 1.5 and 2.5 % at ss and 0.4 % at ff. At ss and 125 C the VCO current falls from 2.88 to 2.71 mA, the tank amplitude from 0.92 to 0.86 V and inj_swing_v from 0.471 to 0.459 V.

Bench model at tt, run before and after the change on the schematic netlists, fits Kvco of 166.4 and 174.2 MHz/V before and 168.1 and 176.0 MHz/V after at the bands chosen for the two reference ends (1.0 % more). The closed-loop bandwidth at pump code 0 moves from 4.152 to 4.337 MHz to 4.196 to 4.385 MHz, so loop_bandwidth_high stays missed by 0.05 MHz more. The phase margin (57.0 deg), the jitter (0.55 ps) and the relock (1.26 us) do not change.

The start-up margin at ss is smaller. Band 15 at ss and 125 C, started by a 1 mA kick, grows as follows.

| vctrl | Before, 1 to 15 ns | Attempt 3, 1 to 15 ns |
|---|---|---|
| 0.85 V | 0.042 to 0.099 V | 0.040 to 0.068 V |
| 1.25 V | 0.046 to 0.188 V | 0.044 to 0.121 V |
| 0.45 V | 0.035 to 0.023 V, decays | 0.034 to 0.015 V, decays |

Note that band 15 at ss, 125 C and vctrl 0.45 V does not start in the design before the change either. That level is not an operating point (the loop holds bands 1 to 4 at ss), but the f_low_ghz figure of vco_bank at ss is taken there from a tank that rings down after the kick.

Three further points were run at ff before the value was chosen, with the bench script on the changed netlist and the ff header of signoff.

| Change | vctrl_low_v (V) | vctrl_high_v (V) | drift_mhz | Band 15 at ss, 0.85 V, 1 to 15 ns |
|---|---|---|---|---|
| tail 160 ohm | 0.644 | 1.107 | +1.5 | 0.038 to 0.045 V |
| pair 50 ohm | 0.637 | 1.194 | -7.3 | 0.040 to 0.069 V |
| pair 60 ohm, tail 100 ohm | 0.614 | 1.205 | -10.9 | 0.040 to 0.067 V |

Every change that helps the top of the window at ff and 125 C takes current or headroom from the tail at ss and 125 C, where the tail is also near the edge of saturation, so it trades against start-up at ss. A tail of 140 ohm holds the row with about the same loss of start-up margin as 50 ohm under the pair, and it leaves Kvco nearly unchanged because it does not lift ct.

## The preset at the corners

The vco_drift and vco_bank benches choose the band at vctrl 0.85 V at every corner. The preset divider of the bias leaf (RPRE1 and RPRE2) gives a fixed share of vdd, and the preset deck of the model fit prints 0.850 V at tt, 0.807 V at ss (1.71 V, 125 C) and 0.893 V at ff (1.89 V, -40 C). The vco_drift bench with its mid-window level set to these presets, on the netlist of attempt 3, gives the following.

| Corner | Preset (V) | vctrl_low_v (V) | vctrl_high_v (V) |
|---|---|---|---|
| ss | 0.807 | 0.483 | 1.097 |
| ff | 0.893 | 0.691 | out of the window |

At ff the bands 11, 12, 13 and 14 chosen at -40 C reach 4.8651, 4.8174, 4.7730 and 4.7306 GHz at 125 C and 1.25 V against targets of 4.8702, 4.8227, 4.7765 and 4.7329 GHz, 2.3 to 5.3 MHz short. A higher preset at ff takes the tuning between 0.85 and 0.893 V (about 5 MHz at 125 C) from the upper half of the window. A lower share of vdd cannot close this, because the preset of ss falls with it. A divider that gives 0.85 V at ff gives 0.769 V at ss, where vctrl_low_v moves from 0.483 V to about 0.445 V. The row therefore holds at every corner only with a preset that does not follow vdd, or with about 5 MHz more at the top of the window at ff and 125 C than attempt 3 gives.

## Fix

The tail resistor of attempt 3 was not kept, and the schematic is back at 120 ohm (R21 to R24, L of 7.18 um). Attempt 3 meets vco_drift_low and vco_drift_high at every corner only with the band chosen at 0.85 V. With the band chosen at the preset that the bias leaf gives, as the logic's search does, it still misses vco_drift_high at ff by up to 5.3 MHz (above), and it weakens the start of band 15 at ss and 125 C. The benches now take the band at the preset, and the figures of the kept design are in the note "VCO benches at the preset, and start-up". The row vco_drift_high at ff stays missed.

## Run

`signoff sim signoff/shelq.toml vco_drift --corner ff`, schematic with the extracted ILFD as load, and single-level runs of the vco_bank circuit to 6 ns with the ff corner files of that run. Attempt 3 was run with `signoff sim signoff/shelq.toml vco_drift --corner CORNER` and `signoff sim signoff/shelq.toml vco_bank --corner CORNER` at tt, ss and ff on the schematic netlists. Attempt 2, the further points and the runs at the preset used the bench scripts on the changed netlists with the corner headers of signoff. The model figures come from `signoff sim signoff/shelq.toml model --corner tt` after the change and from the bench script with the tt header of signoff on the netlist before it. The start-up runs are 16 ns transients of the vco_bank circuit with a 1 mA kick and the ss header, and the preset comes from the preset deck of the model fit on the bias and lpf leaves with each corner header.
