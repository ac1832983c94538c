# Acceptance bound of the ILFD calibration held only loosely by the logic cases

## Seen

The acceptance cases no_ilfd_code and ilfd_best_1p5 put their nearest code 2.5 % and 1.5 % from the target, and the cold starts lock at codes up to 0.8 % off. Any bound from about 0.8 % to 1.5 % therefore passed every case. An accepted() that always returns 1 is caught by both acceptance cases on their present codes (each missed with status 3 and "the VCO was started after a failed calibration" in a scratch copy at tt), but no case sat near the 1.2 % bound itself.

## Cause

No case put a code just outside or just inside 1.2 %, and at 512 or 1024 cycles 0.1 % of the target is only one count.

## Fix

Two cases at tt count over 2048 cycles, where the target is 2062 counts at 150 MHz and the bound 24.7 counts.

| Case | Codes | Nearest code | Counts from the target | Wanted |
|---|---|---|---|---|
| codes_1p3 | all above the target, 2 % apart | 1.3 % above (code 7) | 26.8 | cal_fail |
| nearest_1p1 | 2.5 % apart, the target between codes 3 and 4 | 1.1 % above (code 3) | 22.3 | lock |

Both codes lie at least 1.7 counts from the bound, beyond the one count that the count window can add or lose, so the two cases hold the bound between 1.1 and 1.3 %. Both passed on the present logic at tt, and nearest_1p1 chose code 3 and band 7 and locked 0.88 us after the pump was enabled. With accepted() returning 1 in a scratch copy of rtl/shelq_seq.sv, codes_1p3 missed with status 2 (calibration accepted, no lock) and "the VCO was started after a failed calibration". With the bound cut to 1.0 % (target times 10 instead of 12), nearest_1p1 missed with status 4 (cal_fail) where it needs lock.

## Run

Model fitted at tt by fit::corner in this bench's own run; `tclsh benches/logic.tcl codes_1p3 nearest_1p1` on a scratch copy of the repository whose bench reads that fit, then codes_1p3, no_ilfd_code and ilfd_best_1p5 on a scratch copy with accepted() returning 1, and nearest_1p1 on one with the 1.0 % bound.
