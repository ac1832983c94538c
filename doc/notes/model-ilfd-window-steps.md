# ILFD window of the model fit at two bisection steps

## Seen

To shorten bench model, fit::ilfd_window was run with two bisection steps a side (five lock transients in place of seven). At ss the window came out as 4.7421 to 4.8865 GHz, exactly 1.5 % either side of the centre, and the model's lock range (ilfd_lock_mhz) as 18.05 MHz (`signoff sim signoff/shelq.toml model --corner ss`, extracted ILFD core). Three steps on the same corner give 4.7060 to 4.9226 GHz and 27.08 MHz. The relock row was met either way (1.34 us), because after a release the model's VCO moves by well under 1 %.

## Cause

Each bisection step keeps the side that locks, so the edges are always inside the window. With two steps the grid is 1.5 % of the centre, and the edges at ss lie between 2.2 and 2.3 %, so both fell to the inner grid point and the lock range lost a third.

## Fix

Back to three steps a side (0.75 % grid), so the lock range written to model_fit.tcl lies at most 9 MHz below the window's. The two extra transients cost about 2 minutes of a corner.

## Later

ilfd::window now places each edge from the slip beats of runs outside the window and confirms it with a locked run one resolution inside (note on the ILFD window from slip beats), four runs a code at three steps. The confirmed edges lie 0.75 % inside the placed ones at that resolution, so fit::ilfd_window takes the placed edges for the model. In the closing run the model's window at ss is 4.7122 to 4.9370 GHz and its lock range 28.1 MHz (bench model, extracted ILFD core).
