# ILFD core slower on its extracted layout

## Seen

Bench ilfd_core on the extracted ILFD core (Magic extraction of the drawn cell, capacitance only, the bias, ilfd_buf and TSPC loads still schematic) misses ilfd_core_low at tt, where the schematic meets it.

| Corner | Code | Free-running at code 0, GHz | Locked input, GHz | Range | f_low_ghz | f_high_ghz | CPU, s |
|---|---|---|---|---|---|---|---|
| tt, schematic | 4 | 1.305 | 4.6100 to 4.9623 | 7.36 % | 4.6794 | 4.9158 | 516.4 |
| tt, extracted | 1 | 1.230 | 4.6685 to 4.9771 | 6.40 % | 4.7161 | 4.9069 | 1139.0 |
| ss, schematic | 2 | 1.268 | 4.7104 to 4.9643 | 5.25 % | 4.762 | 4.8979 | 504.6 |
| ss, extracted | 0 | 1.197 | 4.6906 to 4.8971 | 4.31 % | 4.7895 | 4.88 | 1141.4 |
| ff, schematic | 6 | 1.340 | 4.5349 to 4.9494 | 8.74 % | 4.6153 | 4.9158 | 445.8 |
| ff, extracted | 3 | 1.260 | 4.5839 to 4.9544 | 7.77 % | 4.6519 | 4.9069 | 1240.4 |

## Cause

The extracted tank runs 5.6 to 6.0 % slower at every code, so calibration moves three codes up the bank and the range at the chosen code is about 1 % narrower. At ss code 0, the fastest code, is already 0.87 % below the target, so the bank has no margin left there. The extracted netlist adds about 19 fF from each tank side to ground and 11 fF from each side to the common-source node, and its transistors are split into fingers.

## Fix

None in the bench. The tank was re-centred on the extracted capacitance: C2 and C4 went from 7.6 to 5.6 um a side in the leaf and the layout, after which calibration chooses codes 4, 2 and 5 at tt, ss and ff and both rows are met at tt and ff (figures in the note on the ILFD core attempts). The bench was kept at ilfd_lock's step, judge length and bisection, and its CPU on the extracted core is 19 to 21 minutes a corner because the finger devices are evaluated one by one.

## Run

`signoff sim signoff/ilfd.toml ilfd_core --corner C` in a copy of the tree with the drawn layout of the core, against `signoff sim signoff/ilfd.toml ilfd_core --corner C --schematic`.
