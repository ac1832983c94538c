# Quadrature spacing over 4 deg at ss under mismatch

## Seen

With the quadrature path driven by the real VCO as in shelq_pll (band chosen by the logic's rule at the preset, vctrl solved for 4.8 GHz, vco_buf_inj and the extracted ILFD on the tank), 20 fixed-seed samples at ss gave 4.38 deg in sample 15 against at most 4 deg. The next worst were 3.78, 3.43 and 3.18 deg (samples 4, 13 and 3). The bench had run its samples at tt alone, with an ideal 4.8 GHz sine into vco_buf_div, so it never judged ss under mismatch.

The first runs of the new bench read 3.02 deg at nominal ss. The tank was started from an uneven .ic, which charges the coupling caps of vco_buf_div and cml_div2 unevenly, so the clock duty stayed off by 0.6 % for tens of nanoseconds. From a differential current kick the nominal figure reads 0.02 deg, but the mismatch samples still move by up to 1.2 deg between 16 and 66 ns (sample 4, 4.93 to 3.76 deg) as the coupling caps and the converters' self-bias settle.

## Cause

At the CML outputs the four samples were within 0.55, 0.56, 1.13 and 0.84 deg of quadrature, so the offset lies in the four cml2cmos converters. Each converter's rising edge follows the CML edge through the input inverter, the second self-biased stage and the third stage, and each stage turns its own threshold and drive mismatch into delay in proportion to its input slope. At ss the slopes are lowest, so the same draws give about a fifth more offset than at tt.

## Fix

The CML tails were raised from 1 to 1.3 mA (tail devices 130 um) with the 450 Ohm loads kept, which steepens the edges into the converters' input inverters. The sense and hold pairs went from 12 to 16 um, so they carry the larger current at the old current density and keep the latch gain. The converters' second stage went to 12 and 4.8 um with 72 fF coupling, and the third stage to 27 and 10.8 um.

The table gives the spacing error of samples 15, 4, 13 and 3 at ss on each attempt. Each sample ran its own band and vctrl, 66 ns at 50 steps a VCO cycle, and was judged over the last 10 ns.

| Attempt | 15 | 4 | 13 | 3 | Added supply current, sample 15 |
|---|---|---|---|---|---|
| as drawn | 4.378 | 3.784 | 3.429 | 3.177 | |
| input inverter and dummy 1.5 times (30 and 12 um, 8.5 um caps) | 4.121 | 3.641 | 3.650 | 3.366 | 0.60 mA |
| second and third stages 1.5 times | 4.079 | 3.696 | 3.250 | | 0.50 mA |
| CML tails 1.4 mA | 4.008 | 3.291 | 2.951 | 2.984 | 0.67 mA |
| CML tails 1.7 mA | 3.876 | 3.111 | 2.781 | 2.972 | 1.15 mA |
| CML tails 2 mA | 3.802 | 2.984 | 2.681 | 2.962 | 1.57 mA |
| 2 mA and the second stage 1.5 times | 3.670 | 2.885 | 2.484 | | 1.74 mA |
| 2 mA and the third stage 1.5 times | 3.582 | 2.876 | 2.647 | | 1.91 mA |
| 2 mA and both stages | 3.387 | 2.767 | 2.423 | | 2.11 mA |
| 1.7 mA and both stages | 3.473 | 2.915 | 2.531 | | 1.69 mA |
| 1.7 mA and both stages, 325 Ohm loads | 3.638 | 3.031 | 2.519 | | 1.82 mA |
| 2.1 um loads (390 Ohm) | 3.542 | 2.964 | 2.507 | | 1.75 mA |
| 1.3 mA and both stages | 3.718 | 3.233 | 2.812 | | 1.03 mA |
| 1.3 mA, both stages and 16 um latch pairs, kept | 3.783 | 3.321 | 2.970 | 2.477 | 1.03 mA |

The larger input inverter loads the CML output as much as it gains in area. The stronger tails failed at the crossing of ff and 125 C. With 325 or 390 Ohm loads the latch gain fell so far that the divider stayed balanced with 0.07 V of ripple and never divided in 66 ns, and with 1.7 mA into 450 Ohm it divided only after 50 ns with a 0.25 V swing. At 1.3 mA with 12 um latch pairs the divider divided at that crossing but stayed balanced at ss, 125 C and low resistors, where the tail node sat at 0.27 V and the pairs could not regenerate. Neither 42 um clock pairs nor a 0.26 V clock bias lift moved it, while 16 um latch pairs made it divide from the start at all four crossings.

## Runs

The failure and the attempts are hand runs of the bench's own decks at ss with the sizes edited. The kept design was judged by the whole `.ci/run` of commit e19c747 (schematic): the worst of 20 samples is 3.271, 3.784 and 2.171 deg at tt, ss and ff (sample 15 each time), nominal 0.003, 0.009 and 0.003 deg, and the four converters draw 7.47, 7.07 and 8.59 mA. The crossing figures come from the nominal decks of bench quad at ff_hot, ss_cold and ss_passive_low.
