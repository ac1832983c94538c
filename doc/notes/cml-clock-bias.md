# cml_div2 clock pair in triode

## Seen

The first cut of cml_div2 did not divide. With a 4.8 GHz clock of 0.2 V amplitude on each side, the outputs sat near 1.56 V with about 20 mV of ripple, and both latches drew their full tail current. The run was a schematic transient at tt, 25 C, 1.8 V, with a 20 uA ideal source on ibn and 15 fF on every output (scratch deck, 12 ns, 2 ps maximum step).

## Cause

The devices were sized for a threshold near 0.45 V. In the kit models at L = 0.15 um, nfet_01v8_lvt carries about 15 uA at Vgs = 0.6 V for W = 6 um, and nfet_01v8 about 4 uA, so the 6 um clock pair needed about 0.9 V of Vgs for 0.5 mA. The clock bias of 1.26 V then left the tail node at 0.25 V and the clock devices in triode, so both clock devices conducted and the sense and hold pairs were on together.

## Fix

The sense, hold and clock devices were widened (12, 12 and 16 um of nfet_01v8_lvt), the tails to 100 um at L = 0.5 um against a 2 um diode, and the resistor that lifts the clock bias above the tail gate was cut to about 8 kOhm. The operating point at tt is then a clock bias near 1.0 V, a tail node near 0.26 V and a sense node near 0.91 V. The same deck divides to 2.40 GHz with 0.5 V single-ended swing, Q lagging I by 90 deg, at 2.15 mA including the 20 uA reference.
