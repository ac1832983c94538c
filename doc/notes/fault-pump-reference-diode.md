# Planted fault: pump reference diode three times too wide

Fault cp_reference_diode (tests/faults/cp_reference_diode.patch) draws the pump's n reference diode MNR with six fingers of 2 um (W=12) instead of two (W=4). Every mirror off ibn then copies a third of its current. The n output MNS copies ibn directly, and the p output MPS copies it through MNB2 and the p reference MPR, so both halves of the pump fall together and stay matched. The model takes its pump gain from the loaded charge-slope fit of bench model, so the fitted closed-loop bandwidth falls below the 2.1 MHz of loop_bandwidth_low at every corner. The fault's entry (fails = "spec:loop_bandwidth_low") reruns bench model at tt, ss and ff.

## Choice of row and slip

Among the rows whose figure comes from the model, only jitter is judged at one corner, but a slow pump hardly moves it. Under this fault the estimate is 0.745 ps at tt against the row's 1.5 ps. The row loop_bandwidth_high is pending and cannot fail a fault. Of the rows at every corner, loop_bandwidth_low moves by the most and fails by a third. The phase margin also falls, but it misses only at tt and ff, and by 0.2 deg at tt. The relock runs do not settle within 2.5 us, so no relock figure is printed, which is a missing figure rather than a measured miss.

One output mirror device drawn wrong does not give a clear miss. With the UP and DN currents unequal, the loop settles where the wider pulse makes up the difference, at a static offset of d (Istrong / Iweak - 1) for a reset overlap d, and the slope gain is the weaker side's current. The fit refuses a static offset beyond the reset overlap (about 450 ps), so a weak side under half of the strong side stops the bench, which is no catch. A weak side above half leaves more than half of the slope gain, and model::loop_figures on the ss fit gives 0.51 times the bandwidth at half the gain, about 2.1 MHz at tt, which is marginal. A slip in the reference diode that both sides copy keeps the pump matched and moves only its gain.

## Attempts

| Attempt | MNR | Result (bench model, schematic fits) |
|---|---|---|
| 1 | W=16, nf=4 (a quarter) | tt stopped in the loaded charge-slope fit: in its second pass (lags of 161 and 181 ps) the last cycle of a block moved by -0.044 fC against 5 % of the 0.80 fC step between the blocks. ss ran, with a slope gain of 28.6 uA, a static offset of 280 ps and 0.966 MHz. |
| 2 | W=10, nf=5 (0.4) | tt gave a slope gain of 67.5 uA, a static offset of 120 ps and 1.690 MHz. |
| 3 | W=12, nf=6 (a third) | kept, figures below |

A crash is no catch, so the quarter was dropped. The third misses more clearly than 0.4, and its fit runs at every corner.

## Figures

The faulted figures are from `signoff sim signoff/shelq.toml model --corner C` in a patched copy of the project. The clean figures at tt and ss are from the clean table of the faults check (note on the run time of the faults check), and at ff from `signoff sim signoff/shelq.toml model --corner ff` in the project. All are model figures, fitted to the schematic blocks at the corner, and the bandwidth and margin are the worse of the two reference ends.

| Corner | Slope gain (uA) | Static offset (ps) | Bandwidth (MHz) | Phase margin (deg) | cpu_s |
|---|---|---|---|---|---|
| tt, clean | 187.4 | 23.9 | 4.152 | 56.99 | 862 |
| tt, faulted | 54.9 | 150.1 | 1.453 | 44.76 | 941 |
| ss, clean | 141.9 | 29.0 | 3.777 | 56.92 | 585 |
| ss, faulted | 42.1 | 186.1 | 1.272 | 49.35 | 591 |
| ff, clean | 226.5 | 15.9 | 3.617 | 53.94 | 623 |
| ff, faulted | 70.6 | 111.8 | 1.491 | 37.88 | 667 |

The slope gain falls by 3.4 times at tt, more than the dc current (a third), because the static offset grows and the charge slope at the larger offset is lower. The faulted bandwidth lies 29 to 39 % under the row at every corner. The faults check judged the fault in its own run: `fail loop_bandwidth_low: 1.272 MHz (at least 2.1) at ss; 6 values from 1.272 to 1.62, 6 outside`, 2275 s of wall time on one core.
