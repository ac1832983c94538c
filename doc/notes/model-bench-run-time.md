# Run time of bench model

Bench model fits every block at its corner and then runs the behavioural loop, so its run time is almost all transistor fits. In the whole run of the extracted ILFD it took 55 to 67 CPU-minutes a corner. At tt that was 21 minutes for seven ILFD lock transients, 18 for the wake deck (255 ns of the whole top deck at 50 steps a VCO cycle), 8 for nineteen band sweeps and the rest for the detector, pump, filter, divider, standby, noise and model runs.

## Changes

| Run | Before | Now | Reason it holds |
|---|---|---|---|
| band sweep | 3 ns start-up, 2 ns span a level | 2.5 ns start-up, 1 ns span | a 19 ns sweep of band 8 at tt timed over every 1 ns: 0.002 % from the settled frequency after 2.5 ns of start-up or 0.5 ns after a step, against the 0.8 % band step |
| wake deck | 250 ns after the wake, 50 steps a VCO cycle | 180 ns, 25 steps a VCO cycle | the slowest wake is the cml bias line at ss (144 to 150 ns), and the settling test judges the last 10 ns |
| loaded pump run | pump::slope with vctrl held, up to five passes of seven lags at 2 ps | two blocks of twelve cycles at 10 ps in one run (see the note on the model's static offset) | 10 ps moved the offset by 0.13 ps against 2 ps at ss |
| divider delay | 40 ns | 27 ns | the release comes near 15 ns and the two fb_clk edges that the delay needs near 18 and 25 ns, each delay equal to 0.1 ps |
| noise divider record | 30 ns | 18 ns | every stage is steady after 3 ns, and the stage jitter takes the last rising and falling edge |

The ILFD window keeps three steps a side (see the note on the ILFD window steps); it is now placed from slip beats in four runs instead of seven lock transients. The wake deck stays the whole transistor top. At 25 steps a cycle the trapezoidal rule runs the VCO about 0.5 % slow and the ILFD, at a quarter of the rate, 0.03 % slow, which the ILFD's window (4.69 to 5.02 GHz at tt) holds. The wake at ss came to 150 ns in the first run at 200 ns and 25 steps and 144 ns in the bench at 180 ns, against 153 ns at 250 ns and 50 steps before.

## Figures

Analysis time of the decks of one bench run, on this machine with five to eight other ngspice runs at once, schematic blocks and the extracted ILFD core (`signoff sim signoff/shelq.toml model --corner C`):

| Deck group | tt | ss | ff |
|---|---|---|---|
| ILFD lock transients (seven) | 424 s | 479 s | 476 s |
| wake deck | 239 s | 161 s | 207 s |
| noise budget | 256 s | not run | not run |
| ILFD free-running and drive | 75 s | 69 s | 87 s |
| loaded pump, dc currents and detector | 56 s | 63 s | 53 s |
| relock model runs | 30 s | 25 s | 28 s |
| band sweeps, filter, divider, preset, deck loading | about 210 s | about 180 s | about 190 s |
| bench cpu_s | 1293 s | 979 s | 1045 s |

About 1.7 s of every deck goes to loading and expanding the netlist, about 2 minutes over the 70 decks of a corner. The ILFD lock transients are the largest part left, about 8 minutes a corner, and they belong to the ILFD library, which fit::ilfd_window calls. Without them a corner takes 8 to 15 minutes on this machine, so the bench's 12 minutes are not reached yet.

In the closing run of .ci/run on a clean clone, with the ILFD window from slip beats, the bench printed cpu_s of 793, 588 and 638 s at tt, ss and ff (note on the sign-off run time).
