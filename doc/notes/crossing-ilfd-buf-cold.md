# First feedback /2 skipped edges at ss and -40 C

## Seen

Bench cycles at the crossing ss_cold stopped with "11 reference and 8 feedback edges in ten reference cycles" on its lagging start, after the leading start had passed the same edge count. In the lagging run the first TSPC /2 (div2) gave periods of 2430, 1805, 1721, 601 and 1849 ps against 1667 ps, while ilfd_clk itself ran at an even 830 ps. The missing feedback edges then held UP on, and vctrl ran to 1.6 V.

ilfd_clk swung only from 0.33 to 1.74 V, and its falling edge, on which the TSPC output rises, took about 350 ps. At ff_hot and ss_passive_low the same node swings from 0.0 to 1.75 V.

## Cause

ilfd_buf is a self-biased inverter followed by a NOR, and with M11 at 1 um the NOR's threshold lies above the level about which yp swings. At ss and -40 C the first stage's swing is smallest, so yp no longer carries the NOR output down to vss, and the TSPC sees a weak, slow falling edge. The hot corners have enough swing to hide the offset.

## Fix

M11, and M17 in the dummy NOR that loads yn alike, were widened from 1 to 1.25 um. Short runs of the lagging deck to 24 ns gave these ilfd_clk levels and div2 periods.

| M11 | Corner | ilfd_clk low, high (V) | div2 periods (ps) |
|---|---|---|---|
| 1 um | ss_cold | 0.335, 1.742 | 601 to 2430 |
| 1.25 um | ss_cold | 0.067, 1.558 | 1643 to 1713 |
| 1.5 um | ss_cold | 0.002, 1.424 | 1648 to 1702 |
| 2 um | ss_cold | -0.005, 1.316 | 1652 to 1697 |
| 1 um | ff_hot | 0.001, 1.754 | 1657 to 1673 |
| 1.25 um | ff_hot | 0.001, 1.752 | 1657 to 1673 |

With 1.25 um bench cycles passed lock_cycles_count and lock_cycles_sign at ss_cold (32 VCO and 8 ILFD cycles in every feedback cycle of both starts) and all three rows at ss (12.77 %) and ff (9.955 %). It did not print model_agreement_cycles at ss_cold, because the /8 delay there is about 818 ps against an ilfd_clk period of 836 ps, so the first feedback edge pairs with the next clock edge and the delays spread over 819 ps (fit::edge_delay). At tt the bench stopped before its first start: the free probe of the whole deck came up with the detector's DN set from its operating point, vctrl fell from 0.96 to 0.04 V within 8 ns, and the solved start was 1290 mV off. The same probe with the old M11 keeps vctrl near 1.0 V. The loop deck sets no initial state for the detector, so a small change elsewhere decides which state the operating point lands in.

The change was therefore taken back out, and the miss at ss_cold stays open. The pull-down of 1.25 um can go in once the whole-deck start fixes the detector's initial state (cp_en low until the dividers are released, or an initial condition on the detector's latches), and the ILFD delay measurement folds delays near one clock period.

## Run

Copies of the cycles_lag deck that `make crossings` wrote at commit ac5a530, with M11 changed in the netlist, run to 24 ns in plain ngspice with the crossing's own header, and the probe deck of bench cycles at tt with each change alone. Bench cycles with the change ran as `signoff sim crossings/shelq.toml cycles --corner ss_cold` and `signoff sim signoff/shelq.toml cycles --corner C` for tt, ss and ff at commit 7a3751d.
