# cml_div2 input sensitivity at ss

## Seen

With 16 um clock devices and 290 fF coupling capacitors, cml_div2 divided at ss (1.71 V, 125 C) only with the full 0.2 V clock amplitude on each side. At 0.15 V and 0.1 V its outputs stayed within 60 mV of each other. At tt it divided at 0.15 V but not at 0.1 V. The runs were the scratch cml_div2 deck (50 ohm sine sources at 1.5 V common mode, 20 uA on ibn, 15 fF on every output, 12 ns).

## Cause

The clock pair carries the whole 1 mA tail of its latch. At ss and 125 C its overdrive at that current was too large for the coupled clock to steer the tail fully, because about 20 % of the clock amplitude was lost across the coupling divider.

## Fix

The clock devices were doubled to 32 um (nf = 8) and the coupling capacitors raised to about 510 fF (16 x 16 um). At ss the divider then locks at 0.15 V amplitude with Q 90 deg behind I (16 ns run, edges 25 to 35). Weakening the hold pair to 6 um was tried first and made it worse. A vco_buf_div that delivers less than 0.15 V amplitude at ss remains out of range.
