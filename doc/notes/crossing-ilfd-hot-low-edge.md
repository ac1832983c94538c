# ILFD low edge at the hot crossings

## Seen

At the two crossings at 125 C other than ss, the ILFD low edge misses its row as it does at ss, where ilfd_lock_low and ilfd_core_low are already pending.

| Crossing | Bench | Code, offset | Raw window (GHz) | Range (%) | f_low (GHz) | f_high (GHz) |
|---|---|---|---|---|---|---|
| ss_passive_low | ilfd_lock | 4, -0.26 % | 4.674 to 4.989 | 6.53 | 4.7422, missed | 4.9406, met |
| ss_passive_low | ilfd_core | 4, -0.24 % | 4.686 to 4.978 | 6.05 | 4.7538, missed | 4.9287, met |
| ff_hot | ilfd_lock | 5, -0.64 % | 4.604 to 5.015 | 8.55 | 4.6892, met | 4.9849, met |
| ff_hot | ilfd_core | 5, -0.61 % | 4.617 to 5.009 | 8.15 | 4.7013, missed | 4.9778, met |

The rows are f_low at most 4.70 GHz and f_high at least 4.90 GHz, with the raw edges shifted to the worst accepted code offset (1.2 % less the code's own offset). At ss the figures are 4.7752 and 4.7669 GHz.

## Cause

At ss_passive_low the window is too narrow at 125 C, as at ss (note on the ILFD window narrowed by temperature at ss), and the 6.05 to 6.53 % falls short of the about 6.6 % that the shifted edges need. At ff_hot the window is wide enough, but code 5 runs 0.61 % slow, so the shift raises the low edge by 1.8 %, and ilfd_core_low misses by 1.3 MHz. That is less than the 0.094 % (4.4 MHz) resolution of the edge search, so the verdict at ff_hot is within the search's own step.

## Fix

None. Both misses go with the pending ILFD rows at ss and are listed with them.

## Run

`make crossings` at commit ac5a530, extracted ILFD core, the other blocks from their schematics.
