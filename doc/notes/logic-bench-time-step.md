# Logic bench miscounted with a longer time step

## Seen

The logic bench bounds the transient step to 1 ns. Its deck for count_stopped_one, rerun by hand with the bound at 3 ns, counted 515, 543, 493 and 439 for ILFD codes 0 to 3, where the model gives 556, 545, 533 and 522 at a 512-cycle window. The run took 2.57 million time points and 43.6 million iterations (561 s) instead of 0.27 million and 1.3 million (37 s), and lost lock after the band search.

## Cause

The ILFD model bounds its own step to a quarter of a feedback cycle (1.67 ns) when it runs free, and that bound holds in a deck of the model alone (647 points a microsecond). The 1 ns bound of the bench equals the output delay of the Verilog host in d_cosim, and a longer bound let steps run past pending host events. The calibration-only deck of ilfd_best_1p5 (1024-cycle window) rejected 18 steps at 1 ns and 210 thousand at 1.5 ns, where every count went wrong (1185 and 1171 for code 0, 1046 and 810 for code 7). Icarus behind d_cosim cannot take an event back when ngspice rejects a step, which fits the wrong counts, although the solver's part was not traced further.

## Fix

The 1 ns bound stays, and no step of the logic bench may exceed the host's output delay. With that bound the band search already runs at close to one time point a nanosecond, so the run time was cut by the simulated time instead: the count window of the cases that test a sequence rather than a choice (256 cycles), a shorter standby with the same droop on C1, and three steps a beat cycle of a pulled ILFD (beat_steps 3) instead of five. With three steps, the deck of no_band counted every band within one count of the five-step run, with 24 % fewer time points.

## Run

Scratch copies of the logic bench's decks for count_stopped_one, ilfd_best_1p5, c1_at_0v and no_band, with only the transient's step bound or beat_steps changed, run with ngspice in batch mode on the model.
