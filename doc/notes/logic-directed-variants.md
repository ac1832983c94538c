# Directed tests against RTL without the part they check

Every directed test of shelq_ctrl was run on a scratch copy of the repository whose rtl/shelq_seq.sv lacked the part the test checks, and every one missed. Each copy was made and run as follows, with EDIT the sed expression of the table.

```
git archive HEAD | tar -x -C /tmp/variant
cd /tmp/variant
sed -i -e 'EDIT' rtl/shelq_seq.sv
tclsh benches/logic_directed.tcl TEST
```

The planted fault of the count timeout (tests/faults/logic_count_timeout.patch, applied with `patch -p1`) serves the two stopped-clock tests. The bench exits with status 1 on each of these runs and 0 on the clean copy.

| Test | Part removed | EDIT | Miss line |
|---|---|---|---|
| count_stopped_one | count_done needs busy seen | the planted fault | `miss count_stopped_one: ILFD code 4 counted 0 with its clock stopped` |
| count_stopped_all | count_done needs busy seen | the planted fault | `miss count_stopped_all: ILFD code 0 counted 0 with its clock stopped` |
| lock_at_timeout | locked cleared on the timeout | `/a 64th clean sample on the timeout cycle/{n;n;d}` | `miss lock_at_timeout: locked read 1 in state 1 at 1422426.738 ns` |
| band_end_low | end band acceptance | `s/end else if (end_found \|\| end_hit) begin/end else if (1'b0) begin/` | `miss band_end_low: no lock entry (state 12, status 00001010), band counts 1041 1057 1044 1031 1041 ...` |
| band_end_high | end band acceptance | as above | `miss band_end_high: no lock entry (state 12, status 00001010), band counts 1007 1022 1009 997 1008 ...` |
| band_end_largest_step | the run's largest step (the last step kept instead) | `s/if (step_size > run_step) run_step <= step_size;/run_step <= step_size;/` | `miss band_end_largest_step: no lock entry (state 12, status 00001010), band counts 1007 1016 1010 997 991 ...` |
| band_end_largest_step | the run's largest step (the first step kept instead) | `s/if (step_size > run_step) run_step <= step_size;/if (run_length == 5'd1) run_step <= step_size;/` | the same line |
| band_end_last_band | an end at the end of the sweep | `s/assign sweep_ends_run = run_goes_on && item == 4'd15;/assign sweep_ends_run = 1'b0;/` | `miss band_end_last_band: no lock entry (state 12, status 00001010), band counts ... 1034 1055 1042 1029` |
| band_beyond | the one-step bound | `s/ && end_next_error <= end_step;/;/` | `miss band_beyond: no band_fail (state 4, status 00010010), band counts 1070 1057 1044 1055 ...` |
| band_bracket | the nearest band of a bracket | `s/chosen_band <= (count_error < candidate_error) ? item : candidate_band;/chosen_band <= item;/` | `miss band_bracket: band 3 chosen, 2 expected, band counts 1024 1039 1026 1013 1024 ...` |
| count_clear_span | the release of the clear at SETTLE | `/phase <= COUNT_SETTLE;/{n;n;d}` | `miss count_clear_span: count_clear 1 outside the CLEAR phase (state 2, phase 1) at 2013.333 ns` |
| count_clear_span | the clear aligned with CLEAR (a registered copy of the decode, one cycle late) | every `count_clear <=` line deleted and an always_ff added that registers the decode | `miss count_clear_span: count_clear 0 outside the CLEAR phase (state 2, phase 0) at 1960.000 ns` |
| count_clear_glitch | the clear from a flop | every `count_clear <=` line deleted and the decode assigned | `miss count_clear_glitch: count_clear moved between clk edges at 2021.667 ns` |

The test band_rule_mirror runs the band search of shelq_seq alone on 160 sets of band counts at a 256-cycle window (three fixed sets with ties, the rest drawn with a fixed seed) and compares each choice with logic::choose_band. It missed on each of the six band variants above, for example `miss band_rule_mirror: vector 5 target 254 counts {269 268 262 262 258 249 251 248 247 247 248 246 246 242 239 241}: RTL 4, choose_band 6` on the last-step variant. It also missed with the RTL intact and choose_band changed in scripts/lib/logic.tcl, once to keep the later of two equally near end bands (`vector 0 target 256 ...: RTL 2, choose_band 4`) and once to refuse an end exactly one step beyond the target (`vector 4 target 250 ...: RTL 1, choose_band fail`).

In the band_beyond run the logic took band 2 without the bound, went on to lock entry and, with no phase_ok from the testbench, timed out and was back in the band search when the test read its status. On the decoded clear count_clear_span passes, because the decode spans the CLEAR phase exactly, and only count_clear_glitch and the Yosys check logic_rules-clear-1 catch it.

The RTL before the end band, lock timeout and count clear changes passes count_stopped_one, count_stopped_all, band_beyond, band_bracket and count_clear_span, and misses the other six tests with the lines above.
