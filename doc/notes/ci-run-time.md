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

## Run with the logic bench fitted at each corner

The logic bench now fits every block at its own corner before its cases (note on the logic bench's corner fit), so it runs three times instead of once, and its fault moved to the directed RTL bench. One whole `.ci/run` on a clean clone with an empty HOME and CI=true, 8 cores: 25 min 19 s of wall time, of which `make signoff` took 25 min 6 s, with 140.9 CPU-minutes of user and 6.4 of system time. The other benches printed the same figures and within a few percent the same cpu_s as in the table above.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| logic (fit, then 17, 4 and 4 cases) | 870 (fit 429) | 575 (fit 400) | 652 (fit 463) |
| logic_directed (no corner, 12 tests) | about 10 | | |
| logic fault (two directed tests) | 1 | | |

The benches add up to about 156 minutes by their printed figures, against the 240-minute budget. The logic rows come late in the table, so the logic bench starts only as slots free up (7, 14 and 14 minutes into the run at tt, ss and ff), and its run at ff is the last to end and sets the wall time.

## Run with the logic's flow and the two circuit faults

One whole `.ci/run` on a clean clone of 78055f1 with an empty HOME and CI=true, 8 cores: 56 min 4 s of wall time, of which `make signoff` took 55 min 48 s, with 216.1 CPU-minutes of user and 9.9 of system time. It exited 0. The wall time is over the 40 minutes the run should keep to, for two reasons. The spec stage of signoff/shelq.toml took 2008 s, longer by the logic flow (one run of the stock flow on two threads, about 19 minutes) and by the logic bench at ss (1124 s, with a case that recalibrated twice). The faults stage after it took 1339 s, because the pump fault reruns bench model at tt, ss and ff, and the runs went two at a time.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| logic | 998 | 1124 | 907 |
| model | 778 | 569 | 630 |
| loop | 552 | 528 | 572 |
| cycles | 350 | 337 | 397 |
| ilfd_lock | 359 | 388 | 323 |
| pump fault (bench model) | 860 | 621 | 713 |
| standby fault (bench standby) | 39 | 23 | 22 |

The printed cpu_s of the benches add up to about 200 minutes, to which the flow's two threads and bench ilfd_core add about 45 more; some benches print wall time as cpu_s, so the user and system time of the whole run, 226 minutes, is the firmer figure against the 240-minute budget. Running the faults before the long rows end, or aiming the model's fault at a row with fewer corners that it fails clearly, would shorten the wall time most; jitter, the one model row at a single corner, moved only to 0.745 ps under the pump fault.

## Run with the quadrature path driven by the VCO

Bench quad now runs the VCO on its coil with its loads, the logic's band search and a vctrl solve before a 66 ns transient, and it runs 20 samples at each of tt, ss and ff instead of at tt alone. One sample takes about 90 s of wall time under the full load of the run, against about 4 s for the old deck on an ideal sine.

One whole `.ci/run` on a clean clone of e19c747 with an empty HOME and CI=true, 8 cores: 67 min 48 s of wall time, of which `make signoff` took 67 min 26 s, with 316.5 CPU-minutes of user and 12.0 of system time. It exited 0. The spec stage of signoff/shelq.toml took 2882 s and its faults stage 1164 s. Both the wall time and the CPU time are over the 40 minutes and 180 CPU-minutes the run should keep to, and over the CPU of the run of 78055f1 by about 100 minutes, most of which is bench quad.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| quad, 20 samples and the nominal run | 1795 | 2090 | 1947 |
| logic | 1009 | 1074 | 824 |
| model | 901 | 667 | 740 |
| loop | 655 | 612 | 710 |
| ilfd_lock | 405 | 454 | 387 |
| cycles | 362 | 365 | 387 |

The quad figures are the wall time of each run summed, which counts one core each, about 97 CPU-minutes in all. The band search and the vctrl solve take about 35 s of each sample and the 66 ns deck the rest. On a 2-core machine the 328 CPU-minutes of the whole run would take at least 164 minutes, over CI's 120 minutes, where the run of 78055f1 needed at least 113.

## Run with the pump bench on the chip's inputs

Bench pfd_cp now drives the detector from a kit buffer and the last /2, and measures the window at every pump code, 12 static offsets instead of 6 at each corner. It printed 182, 169.5 and 162.1 s of cpu_s at tt, ss and ff, against 84.6, 69.5 and 73.2 s before.

One whole `.ci/run` on a clean clone of 83e29f4 with an empty HOME and CI=true, 8 cores: 68 min 57 s of wall time, of which `make signoff` took 68 min 41 s, with 319.6 CPU-minutes of user and 11.8 of system time. It exited 0. The spec stage of signoff/shelq.toml took 2943 s and its faults stage 1178 s. Both are still over the 40 minutes and 180 CPU-minutes the run should keep to. Every bench other than pfd_cp printed the same figures as the run of e19c747.
