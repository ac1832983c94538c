# Sign-off run time

A whole sign-off run took 118 minutes on 8 cores and about 877 CPU-minutes, which left no room for the logic's flow and two more faults, and a 2-core machine could not have finished it inside CI's 120 minutes. Most of the time went to block fits repeated inside the loop, model and cycles benches (seven ILFD lock transients in each of loop and model), to the settling run's 4.8 GHz nodes at a fixed 4.17 ps step, and to the logic bench, which its fault reran whole after every other bench had ended.

## Fix

- The settling run drives div4 from a continuous phase (note on the settling run on a continuous phase), so ngspice sets its own step.
- The ILFD window comes from slip beats with one confirming run a side (note on the ILFD window from slip beats).
- The loop and cycles benches fit only what their runs use, and the model bench is the one that fits every block.
- VCO and pump measurements settle only as long as their figures need (notes on the VCO bench settling, the pump bench run time and the spur run time).
- The logic fault runs only the two cases that catch it.
- The drawn core's configuration runs on two cores beside the IP's.

## Run

One whole `.ci/run` on a clean clone with an empty HOME and CI=true, 8 cores: 17 min 10 s of wall time, of which `make signoff` took 16 min 59 s, with 114.2 CPU-minutes of user and 3.7 of system time. The bench figures below are the cpu_s that each bench printed; for loop, model and cycles it counts the bench's own wall time, so it includes the Tcl around ngspice.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| model | 793 | 588 | 638 |
| loop | 584 | 570 | 606 |
| ilfd_lock | 390 | 412 | 316 |
| cycles | 288 | 277 | 309 |
| ilfd_core | 283 | 286 | 228 |
| vco_drift | 80 | 64 | 80 |
| pfd_cp | 68 | 65 | 67 |
| vco_bank | 50 | 48 | 70 |
| standby | 18 | 16 | 20 |
| quad (20 samples at tt, nominal at each corner) | 66 in all | 3 | 3 |
| lpf | 1 | 1 | 1 |
| spur (ss only, ngspice time of its decks) | | 122 | |
| logic (no corner) | 251 | | |
| logic fault (two cases) | 23 | | |

The benches add up to about 127 minutes by these figures, against the 240-minute budget.
