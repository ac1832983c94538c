# Attempts at the VCO gain at the operating point

The loop bandwidth rows need Kvco near 140 MHz/V at the lowest pump code with Icp R unchanged, so the aim for the VCO was 120 to 145 MHz/V at vctrl 0.85 V on the bands that the search picks for 4.72 and 4.88 GHz, at tt, ss and ff. Kvco here is the slope of the tank frequency between 0.75 and 0.95 V, as vco_bank prints it (kvco_4p72_mhz_v and kvco_4p88_mhz_v). The aim is met at no corner on the local slope. Attempt 6 came closest at ff with 150 and 153 MHz/V, and the kept design (attempt 7) gives 159 and 168 MHz/V there.

## Attempts

| Attempt | Varactor (um) | Bank | Kvco at 4.72 and 4.88 GHz, tt | ss | ff | Drift rows | Run |
|---|---|---|---|---|---|---|---|
| 1 | 31.5 | previous bank | 222, 210 | 288, 283 | 172, 172 | 0.636 to 1.101 V | vco_bank at each corner, vco_drift figures of the previous whole run |
| 2 | 31.5 | widened | | | 174, 175 | ss 0.611 to 1.117 V | vco_bank at ff, vco_drift at ss |
| 3 | 27 | widened | | 257, 253 | | ss 0.602 to 1.128 V | probe deck at ss, vco_drift at ss |
| 4 | 22 | widened | | 215, 208 | 120, 123 | ss 0.582 to 1.148 V, ff out of reach | vco_bank at ss, probe deck at ff, vco_drift at ss and ff |
| 5 | 28 | widened | | 265, 262 | 154, 156 | ff 0.622 to 1.207 V | vco_bank at ss and ff, vco_drift at ff |
| 6 | 28 | widened, switches 1.5 times, fixed MIM 17.89 um | 193, 185 | 260, 265 | 150, 153 | ss 0.613 to 1.117 V, ff 0.611 to 1.393 V (missed), tt 0.669 to 1.037 V | vco_bank and vco_drift at each corner |
| 7, kept | 31.5 | widened, switches 1.5 times, fixed MIM 17.80 um | 178.5, 183.8 | 214.2, 211.8 | 159.3, 168.3 | tt 0.632 to 1.061 V, ss 0.546 to 1.119 V, ff 0.622 V to out of the window (missed) | vco_bank and vco_drift at each corner, band chosen at 0.85 V |

The widened bank is the one described in the note "Band search at ff misses 4.72 GHz". The probe deck is the vco_bank circuit on a few bands at 0.75, 0.85 and 0.95 V with the corner header of signoff. The vco_drift runs of attempts 2 to 5 used the bench script on the changed netlist with the ss or ff header of signoff.

In attempt 4, the band chosen at -40 C at ff could not reach the top of its share of the reference range at 125 C. Band 11 gave 4.8709 GHz at 1.25 V against a target of 4.8777 GHz, because the upper half of the window adds only about 30 MHz there. Attempt 5 is the smallest varactor tried that holds vco_drift_high at ff, but its band 15 did not start at ss. The wider switches of attempt 6 cost vco_drift_high at ff, as recorded in the note "Attempts at the VCO drift rows", so the varactor went back to 31.5 um with the fixed MIM at 17.80 um (attempt 7).

The kept design is the one in the VCO schematic: varactors (M6, M7) of 31.5 um by 0.5 um, a fixed MIM (C1, C2) of 17.80 um by 17.80 um, bank switches of 9, 18, 36 and 72 um, an 18 um pair, a 720 um tail, 120 ohm of tail resistor (R21 to R24) and 40 ohm under the pair (R25 to R28). Its figures in the table come from `signoff sim signoff/shelq.toml vco_bank --corner CORNER` and `signoff sim signoff/shelq.toml vco_drift --corner CORNER` on the schematic netlists, with the band chosen at 0.85 V as the benches did before they took it at the preset. The drift rows with the band chosen at the preset are in the note "VCO benches at the preset, and start-up".

## Cause

The gain at the preset differs by about 1.7 times between ss and ff, so no single varactor size puts the three corners inside a range of 1.2 times. At ss (125 C, 1.71 V) the tank swing is small and the centre tap sits near 1.16 V, so at 0.85 V the varactor is on the steep edge of its C-V curve. At ff the swing is about twice as large and averages that edge. The lower bound on the varactor comes from the drift rows at ff. The band step that the search needs (about 50 MHz at ff) is fixed by the spread of the bank over the corners, and half a step, one count and the drift must fit into the upper half of the window at 125 C, where the ff curve flattens.

The fitted model takes a quadratic over 0.45 to 1.25 V and evaluates its slope at the solved vctrl, which gives a lower figure than the local slope where the curve is peaked. For attempt 6 this gave 167 and 166 MHz/V at tt against the local 193 and 185 MHz/V, 170 and 211 MHz/V at ss against the local 260 and 265 MHz/V, and 131 and 145 MHz/V at ff against 150 and 153 MHz/V. For the kept design the model bench at tt fits 166.4 and 174.2 MHz/V against the local 178.5 and 183.8 MHz/V (note "VCO drift row missed at ff once the tank is settled").
