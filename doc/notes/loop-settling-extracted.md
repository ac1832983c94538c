# Loop settling at ss with the extracted ILFD

## What failed

In the first whole run with the extracted ILFD core (`.ci/run` on a clean clone, commit 3c3ed90), bench loop at ss stopped with "the settling run has not held its settling criterion over its last ten cycles". The run settled at cycle 239 of 240 (drift 0.094 ps a cycle, mean shift 1.46 ps), against cycle 192 on the schematic. lock_corners and model_agreement had no value at ss.

## Cause

The behavioural ILFD of the settling run takes its window from the transistor ILFD at the corner. On the extraction that window at ss is 4.706 to 4.923 GHz, narrower than on the schematic, so the first cycles after the 1 ns phase step take longer and the run ends before ten settled cycles follow.

## Fix

The settling run lasts 2.0 us (300 reference cycles) instead of 1.6 us. The ss settling deck of that whole run, rerun by hand to 2.0 us (`ngspice -b loop.sp` with only the stop time and output path changed, 1545 s), settles at cycle 247 of 300 and holds to the end: drift 0.034 ps a cycle, mean shift 0.42 ps, pp 4.18 ps, static error 31.3 ps, and 8.81 % against the model record of the same run.
