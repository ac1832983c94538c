# Filter switch resistance at ss and -40 C

## Seen

Bench lpf at the crossing ss_cold (ss devices at -40 C and 1.71 V, resistors and capacitors high) read 887.3 Ohm as the worst series resistance of the filter TG, against the 850 Ohm row lpf_tg_resistance. The worst point was vctrl at 0.95 V. The same bench read 564 Ohm at ss (125 C) in the whole sign-off run.

## Cause

The TG was sized at ss and 125 C. The lvt thresholds rise at -40 C, and in the middle of the window neither device has much gate drive left at 1.71 V, so the slow corner at the cold end is the worst case and not the hot one.

## Fix

MNTG was widened from 10 um (5 fingers) to 12 um (6 fingers) and MPTG from 20 um (10 fingers) to 24 um (12 fingers), lengths unchanged.

| Corner | Before (Ohm) | After (Ohm) | Leakage, both ends equal, 125 C (pA) |
|---|---|---|---|
| ss_cold | 887.3 | 739.1 | 44.6, then 67.7 |
| tt | 409 | 340.8 | 67.6 |
| ss | 564 | 470.3 | 67.7 |
| ff | 272 | 226.7 | 67.5 |

The larger switch leaks about half as much again in standby (tg_leak_equal_pa_125c). Bench model at ss reads a C1 droop of -4.945 mV over 1 ms of standby against -3.2 mV before the change, and the relock row stays met at 1.367 us (1.33 us before, at most 2 us).

## Run

Before the change, `make crossings` at commit ac5a530 for ss_cold, and the whole sign-off run in the README for tt, ss and ff. After it, `tclsh scripts/crossings.tcl cycles pfd_cp standby lpf` and `signoff sim signoff/shelq.toml lpf --corner C -j 1` for tt, ss and ff, both at commit 5ef2bf2, and `signoff sim signoff/shelq.toml model --corner ss -j 1` at commit e9efe76, which holds the same circuits. The filter figures are from the schematic, and bench model fits its loop to schematic blocks with the extracted ILFD.
