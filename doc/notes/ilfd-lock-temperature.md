# ILFD window narrowed by temperature at ss

## Seen

At ss the locked window at the calibrated code was 5.04 % wide and sat 0.47 % above four times the free-running frequency, against 7.17 % and -0.56 % at tt. The high edge was about 3 % above four times the free-running frequency at both corners. Only the low edge moved, from 4.2 % below at tt to 2.1 % below at ss, so ilfd_lock_low missed by 90 MHz.

## Cause

The narrowing follows temperature and not process. A lock test 3 % below four times the free-running frequency, at code 2, passed with the ss devices at 25 C and failed with the tt devices at 125 C. It also failed at ss with the coil Q raised to its tt value of 11 and with the supply raised to 1.8 V.

Two things change with temperature. The pair current comes from the PTAT core of the bias leaf and rises from 1.17 mA at tt and 25 C to 1.57 mA at tt and 125 C (0.96 and 1.26 mA at ss), so the tank swing at ss is 1.04 V peak to peak a side against 0.80 V at tt. The injection devices lose mobility while their gate swing stays the same (about 1.0 V peak to peak), so the current they inject at f falls against the tank current. Holding the pair at 1.01 mA at ss and 125 C moved the low edge only from 1.9 % to between 2 % and 3 % below, so the weaker injection is the likely larger part.

The cs node was checked as well. It resonates with LB at 1.53 to 1.59 GHz over the corners with a peak of about 90 Ohm, so it is not tuned at 2f at any corner, and its small spread does not explain the shift.

## Fix

M3 and M4 were doubled to 16 um and C1 was raised from 0.9 pF to 1.5 pF. The larger injectors raise the injected current at 125 C, and the larger C1 carries more of the 2f swing at cs onto node a, which widens the range at every corner. Bench ilfd_lock then gave 6.00 % at ss (code 2, centred on four times the free-running frequency), 7.92 % at tt (code 4, centre -0.56 %) and 9.10 % at ff (code 6, centre -1.13 %). f_low improved from 4.7895 to 4.7436 GHz at ss, which still misses its row by 44 MHz. Injectors of 24 um lost the high edge (the gate swing falls with their load on C12), and C1 at 2.2 pF moved the low edge up again.

## Run

Scratch runs were plain ngspice decks of the injection chain through the shelq::ilfd package, with the corner's own VCO swing, four bisection steps from 6 % (0.375 % resolution), 25 ns of settling and 80 ns judged. They are listed in the note on the ILFD locking attempts. The bench figures come from `signoff sim signoff/shelq.toml ilfd_lock --corner C` on the schematic at tt, ss and ff.
