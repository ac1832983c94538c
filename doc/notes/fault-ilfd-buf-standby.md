# Planted fault: ilfd_buf left on in standby

Fault ilfd_buf_ungated (tests/faults/ilfd_buf_ungated.patch) ties the standby pin of ilfd_buf to vss in shelq_pll, so the buffer is never gated. In standby R1 and R2 hold both input inverters at their trip point, and their outputs hold the output NOR stage and its dummy near theirs, so all four stages draw short-circuit current. This is the failing case of the design review's DR-2, and the row standby_power (at most 0.2 mW, bench standby, about 25 s a corner) must fail at every corner.

## Figures

Every figure is from `signoff sim signoff/shelq.toml standby --corner C` on the schematic, clean in the project and faulted in a patched copy.

| Corner | ilfd_buf, clean (uA) | Power, clean (mW) | ilfd_buf, faulted (uA) | Power, faulted (mW) |
|---|---|---|---|---|
| tt | 0.0003 | 0.0663 | 102.9 | 0.2516 |
| ss | 0.0078 | 0.0660 | 97.3 | 0.2324 |
| ff | 0.00006 | 0.0701 | 152.7 | 0.3586 |

The faulted runs miss the row by 26, 16 and 79 % at tt, ss and ff. Each run took 22 to 25 s of ngspice CPU (cpu_s). The faults check judged the fault in its own run, 116 s of wall time on one core for the three corners: `fail standby_power: 0.3586 mW (at most 0.2) at ff; 3 values from 0.2324 to 0.3586, 3 outside` (note on the run time of the faults check).

## First attempt

The first patch drew the sources of the two input inverters (M1 and M2, M5 and M6) on vdd and vss instead of on their header and footer nets, so M3, M4, M7 and M8 gated nothing. Its comment expected about 0.1 mA for each inverter, the figure written beside them in the schematic, and 0.43 mW in all at tt. Held at their trip point by R1 and R2 with no swing at the input, the two inverters drew 51.4, 48.5 and 76.8 uA together at tt, ss and ff, and the standby power came to 0.1589, 0.1489 and 0.2153 mW (bench standby, schematic). The row was met at tt and ss, so that patch did not catch the fault. The output NOR stage stayed gated by M9 and M12 in that patch. Tying the standby pin low leaves that stage on as well, which doubles the added current and fails the row at every corner.
