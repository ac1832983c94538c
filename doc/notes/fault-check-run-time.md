# Run time of the faults check

`signoff run signoff/shelq.toml --only faults -j 2` plants each fault in its own copy of the project and judges it with a run of its own, `signoff run signoff/shelq.toml --only =spec --items=ROW -j 1`, on one core. Beside the faults it runs the whole table clean (`--only =spec` with no items, also on one core), so that it knows which items pass without the faults.

## Seen

The run was started with both circuit faults in place and stopped after 58 minutes, when the three faults had ended and the clean table, one bench after another, had reached bench model at ff. Its verdict lines were `ERROR faults 1 of 3 items passed, 3506 s`, with both circuit faults in error because their clean table had been stopped (exit 143), and `SIGNOFF FAIL`. The run took 85 CPU-minutes of user time. The whole table takes about 150 CPU-minutes (note on the sign-off run time), so it could not end on one core within the time left.

| Fault | Judged by | Wall time of its run | Verdict of its run |
|---|---|---|---|
| logic_count_timeout | its command, two directed tests | seconds | failures = 2 (count_stopped_one and count_stopped_all missed, ILFD codes 4 and 0 counted 0 with their clock stopped) |
| ilfd_buf_ungated | standby_power | 116 s | fail standby_power: 3 values from 0.2324 to 0.3586 mW, 3 outside |
| cp_reference_diode | loop_bandwidth_low | 2275 s | fail loop_bandwidth_low: 6 values from 1.272 to 1.62 MHz, 6 outside |

The run of cp_reference_diode ran bench model at tt, ss and ff one after another on its one core, 38 minutes in all. Whether a whole run on 8 cores gives a fault's run more than one core was not seen here. If it does not, this fault adds about 38 minutes after the last row, and the whole run (25 minutes before the circuit faults) ends past the 40 minutes set for it. With a core for each corner it adds about 16 minutes, the time of the run at tt.
