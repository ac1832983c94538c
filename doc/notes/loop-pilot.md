# Loop bench run time

## Seen

The first 20 ns pilot of the whole transistor loop at tt (bench loop_pilot, 534 transistors, 4 ps steps, seven other ngspice runs on the machine) accepted 8047 time points in 32 ns (12 ns of start-up and 20 ns of loop) and took 133 s of analysis time, 16.5 ms a step. Extrapolated to the planned 1.2 us it predicted 83 minutes, against the 30 minutes a corner that the specification allows for one transistor run.

## Cause

Matrix load, the evaluation of every transistor at every Newton iteration, took 77 % of the time. Each step took about 3.3 iterations, and no option tried on a 6 ns run of the same deck lowered that (reltol 2e-3, KLU, vntol 1e-5 with abstol 1e-10, bypass). The step stays at its 4 ps limit, the house rule of 50 steps a VCO cycle. So the run time follows the transistor count and the simulated time. The detector held 182 transistors, mostly in its 1 ns delay line, and the four CML-to-CMOS converters 88.

## Fix

The detector and the converters were redrawn with fewer transistors (see their notes), and the run was cut to what the settling needs. The behavioural model with the measured Kvco of about 106 MHz/V shows the peak-to-peak error over 20 reference cycles below 20 ps from about 0.7 us after the initial 1 ns step, so the transistor run stops 0.9 us after the pump is enabled. A 300 ns run of the loop deck with 361 transistors took 818 s for 75500 steps, 10.8 ms a step, which predicts about 37 minutes for 0.9 us on a loaded machine.
