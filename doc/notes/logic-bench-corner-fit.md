# Logic bench closed around fit files of an earlier run

## Seen

The logic bench read three fit files committed under tests/cases, written by bench model on the schematic ILFD before its layout was extracted, and ran once with no corner. No block change reached its cases, the extraction among them, and the ss file's ILFD window began at 4.690 GHz, so the cold start at ss and 147.5 MHz passed on a window that the extracted core does not have. The reference /2's delay (129 ps) and the ILFD edge that makes the first feedback edge (the third) were figures of one tt run, typed in as stand-ins.

## Cause

The fit was made once and committed, because the bench had no corner of its own.

## Fix

The logic bench is a corner bench with the cells of bench model. At its corner it runs fit::corner, writes model_fit.tcl in its own folder with the divider deck's release delay and first feedback count added (div_release_s, div_first_count), reads it back with fit::read_values and closes the logic around it. The committed fit files are gone, and the fit reader is tested on a file written for its test. The bench's own row logic_bench_corners holds logic.failures at 0 at every corner, beside the locked logic_bench row at tt. At tt every case runs, and at ss and ff the cold starts at 147.5 and 152.5 MHz and the two cases whose last locked band lies short of the target.

The fit of this run, from the schematic blocks and the extracted ILFD core:

| Corner | Release after the reference falling edge | First feedback edge | Calibrated ILFD code | Half locking range (ILFD output) | Fitted window |
|---|---|---|---|---|---|
| tt | 466 ps | 4th ILFD edge | 4 (1.1989 GHz) | 41.7 MHz | 4.611 to 4.945 GHz |
| ss | 644 ps | 3rd ILFD edge | 2 (1.2041 GHz) | 28.1 MHz | 4.712 to 4.937 GHz |
| ff | 355 ps | 4th ILFD edge | 5 (1.2155 GHz) | 50.4 MHz | 4.612 to 5.015 GHz |

The extracted core makes the first feedback edge from the fourth ILFD edge after the release at tt and ff, not the third of the stand-in. The behavioural ILFD centres its window on the code's free-running frequency, which lies 18, -8 and 49 MHz (at the VCO) above the centre of the fitted window at tt, ss and ff. The bench's window at ff therefore runs from 4.660 to 5.063 GHz, 49 MHz above the fitted one.

The bench's cpu_s adds the fit's wall time to the analysis time of its cases. In the last runs of the bench (logic without the end-band rule) it printed:

| Corner | Cases | Fit (s) | cpu_s | Failures |
|---|---|---|---|---|
| tt | 17 | 422 | 858 | 2 (band_short_147, band_short_152) |
| ss | 4 | 412 | 610 | 2 (the same) |
| ff | 4 | 487 | 686 | 2 (the same) |

That is about 36 CPU-minutes for the three corners, against about 4.6 for the bench and its fault before, and about 14 minutes of wall time at tt.

## Run

`signoff sim signoff/shelq.toml logic --corner tt` (and ss, ff), each corner in its own output folder, schematic blocks with the extracted ILFD core.
