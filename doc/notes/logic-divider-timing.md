# Logic bench dividers timed unlike the transistor dividers

## Seen

At ss with 152.5 MHz the first feedback edge reached the detector 1.0 ns after the first compared reference edge at lock entry, and the UP pulse that followed pulled the ILFD out of lock at band 0.

## Cause

Two modelling errors in the logic bench set that lag. The reference /2 (d_fdiv) toggled clk on the reference rising edge, while the TSPC stage on chip toggles on the falling edge. The logic's flop therefore released div_rst a whole reference period ahead of the first compared edge instead of about half a period. The feedback /8 in the ILFD model then put its first edge 7 ILFD cycles after the release, counted from the release itself, while the transistor /8 makes its first fb_clk edge from the third ILFD edge after the release. The two errors nearly cancelled, so the lag was close to the delay from clk to div_rst.

## Fix

The bench's /2 now counts inverted reference edges, with the TSPC stage's delay (129 ps), and the logic's output delay stays at 1 ns. The ILFD model keeps the phase of the ILFD at the release and puts the first feedback rising edge on ILFD edge number `first` after it, with the output held low in reset. This replaces the seven-cycle first edge that was set when the loop parked at the rail after lock entry. The fit files do not yet carry the /2's delay or the edge count, so the bench takes 129 ps and the third edge from the divider deck of bench model at tt until the keys refdiv_delay_s and div_first_count are written. The host now logs the first reference and feedback edges after each pump enable, and the bench prints their difference for every case. The two flops that pick these edges are held reset while cp_en is low. When they sampled cp_en as data instead, the feedback flop stayed set through standby, because the held divider stops without an edge, and the entry after a wake was lost.

With the release about 1.1 ns after the reference falling edge, the lag at lock entry at ss now falls between about 0.2 and 1.0 ns, depending on where the release lands between ILFD edges. The transistor deck at tt released 474 ps after the falling edge, so the 1 ns output delay still puts the feedback later than on chip.

The lock-entry phase errors of the cold starts are listed below (feedback edge minus reference edge, from the model).

| Case | Error at lock entry | Outcome |
|---|---|---|
| cold_tt_147 | +0.32 ns | locked in 0.89 us |
| cold_tt_152 | +0.43 ns | locked in 0.87 us |
| cold_ss_147 | no entry | band_fail, as the rule on the model gives |
| cold_ss_152 | +0.61, +0.71 and +0.90 ns | lost lock at every entry |
| cold_ff_147 | -0.06 ns | locked in 0.89 us |
| cold_ff_152 | -0.35 ns | locked in 0.87 us |

At ss with 152.5 MHz the lag fell from 1.0 ns to 0.61 ns at the first entry, and band 0 still loses lock. That band places the ILFD input 22.1 MHz from its free-running frequency against a half locking range of 27.1 MHz, so a step of 0.6 ns is enough to pull it out. The case waits for the ILFD's locking range at ss on the changed leaves.

## Run

`LOGIC_CASES=cold_ss_152 signoff sim signoff/shelq.toml logic`, then the whole `signoff sim signoff/shelq.toml logic`, on the model with the fit files of bench model.
