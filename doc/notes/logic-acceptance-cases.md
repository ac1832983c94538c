# ILFD acceptance cases locked

## Seen

In the logic bench on the model (`signoff sim signoff/shelq.toml logic`, 16 cases), the cases no_ilfd_code and ilfd_best_1p5 both locked and passed, with code 6 and band 7 and with code 7 and band 7. The first should have found no ILFD code within 1.2 % of the target and the second a best code 1.5 % off it, so both should have ended in cal_fail.

## Cause

Both cases held fixed code frequencies that were chosen when the bench programmed a 1.2 GHz target. The target now comes from ilfd_target_hz of the fit (1.208 GHz). Code 7 of ilfd_best_1p5 (1.218 GHz) then lies 0.83 % above the target, and code 6 of no_ilfd_code (the tt codes raised by 5 %, 1.216 GHz) 0.65 % above it. The logic accepted these codes and the bench's restatement of the rule agreed, so neither case could fail on a logic that lacked the acceptance bound. No case tested the bound.

## Fix

The codes of both cases are placed around the fitted target, and both cases require cal_fail.

| Case | Codes | Nearest code | Window |
|---|---|---|---|
| no_ilfd_code | 5 % of the target apart, the target midway between codes 3 and 4 | 2.5 % above and below | 512 |
| ilfd_best_1p5 | 1.8 % apart, code 7 lowest | 1.5 % above | 1024 |

A logic with no bound, or with a bound of 1.6 % or more, locks in ilfd_best_1p5 and misses the case. Both cases passed with cal_fail in the next run of the bench, with every count within 2 of the model.

## Run

`signoff sim signoff/shelq.toml logic` before and after the change, on the model with the fit files of bench model.
