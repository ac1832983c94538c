# Relock after standby

The relock row asks for a phase error within 50 ps, and staying there, within 2 us of wake. The model bench runs the wake sequence of the logic on the model fitted at the corner. The logic waits its wake count of 96 clk cycles plus two, and with the analog wake delay the divider release comes 1.44 us after wake at tt. That leaves 0.56 us for the loop.

The first three attempts placed the first compared reference edge one period after the release, as if the logic's clk rose on a reference rising edge. The first feedback edge then led it by 3.5 to 4.3 ns. The detector answered with DN pulses of about 4 ns, which pulled vctrl down by about 0.85 V across C2 (195 uA for 4 ns into 0.92 pF) and the VCO by about 3 %, below the low edge of the ILFD's locking window (4.645 GHz at tt). The ILFD then ran free above a quarter of the VCO, the feedback ran fast, and the loop drove vctrl to its rail. On chip clk is the reference /2, which rises on the reference falling edge, so the release comes about half a period ahead of the first compared edge. Attempt 4 on takes the release from the divider deck, which now clocks the logic's flop from the reference /2.

| Attempt | What was run | Result | Run |
|---|---|---|---|
| 1 | first feedback edge placed by the model's own /8 (7.25 ILFD periods after release), 8 clk cycles of wait | 1.37 to 1.88 us | bench model at tt, scratch run on an ILFD code that calibration refuses (+3.2 %), so not a valid figure |
| 2 | first feedback edge from the transistor divider (3 edges), 96 + 2 clk cycles of wait, first-cut leaves | no relock, vctrl runs away | scratch run of model::run_loop at tt with the fitted values of attempt 1 |
| 3 | as attempt 2, on the current leaves, ILFD code 4 accepted by calibration | no relock, vctrl at -26 V after 2.5 us | bench model at tt, run by hand with the wake delay held at 150 ns, and again in a whole bench run (`signoff sim signoff/shelq.toml model --corner tt`, wake delay 124 ns) |
| 3, ss | as attempt 3 at ss, ILFD code 2, C1 drooped by +163 mV | no relock within 2.5 us | bench model at ss, run by hand with the wake delay held at 150 ns |
| 4 | release 466 ps after the reference falling edge (divider deck at tt), first feedback edge 517 ps ahead of and 315 ps behind the first compared reference edge at the two ends of the ILFD phase | 1.847 us (early end) and 1.534 us (late end) after wake | the two relock decks of the whole tt run of attempt 3, rerun with only the reference delay moved |
| 5, ss | as attempt 4 in the bench itself at ss: release 644 ps after the reference falling edge, first feedback edge 263 ps ahead of and 569 ps behind the first compared reference edge | 1.796 and 1.936 us after wake, relock_us 1.936 (met) | `signoff sim signoff/shelq.toml model --corner ss` |
| 6 | as attempt 5 on the widened VCO bank, the ILFD with 16 um injectors and the standby droop from a 1 ms transient, at tt, ss and ff | tt 2.101 and 1.555 us; ss no relock within 2.5 us, the error ending at 62 and 64 ps; ff 1.851 and 1.504 us | `signoff sim signoff/shelq.toml model --corner C` with the wake count at 96 |
| 7 | as attempt 6 with the wake count at 48 clk cycles and the pump's dummy line held in standby | tt 1.461 and 0.915 us; ss no relock within 2.5 us, the error ending at 65 and 64 ps; ff 1.210 and 0.863 us | whole `.ci/run` on a clean clone, bench model |

At ss the pump's static offset is 44.8 ps, which leaves about 5 ps between the settled error and the 50 ps tolerance, and the late end takes 0.46 us after the release. The wake count of 96 clk cycles (1.28 us) is far longer than the analog wake delay (124 ns at tt, 153 ns at ss), so most of the 2 us is spent in the wait.

Attempt 6 shows two separate limits. At tt and ff the loop settles within 0.6 us of the release, and the 1.28 us wake count takes most of the 2 us, so the wake count was cut to 48 clk cycles (about 0.65 us, four times the slowest analog wake delay). At ss the loop holds lock but its settled error of about 62 ps lies above the 50 ps to which the row is judged, so a shorter wait cannot help there. The settled error follows the pump's static offset at ss (52.3 ps worst in bench pfd_cp) with the model's detector delays, and the row at ss needs a smaller pump offset at 125 C.
