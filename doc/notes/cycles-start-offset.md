# Ten-cycle runs started 900 ppm fast

## Seen

Bench cycles solved vctrl at tt in the whole transistor deck with vctrl held by a source, to 0.4 ppm of 4.8 GHz (0.9605 V). The ten-cycle runs then started from the same vctrl as an initial condition on the filter, and their VCO ran at 4.8077 GHz 1 ns after the start and still at 4.8044 GHz (+920 ppm) at the first reference edge. The mean of vctrl over whole VCO cycles rose from 0.9605 V to 1.002 V within the first nanosecond and fell back slowly, and the frequency common to the lagging and leading runs kept falling through the ten cycles. Both figures come from the schematic deck with the extracted ILFD core (runs cycles_lag and cycles_lead of bench cycles at tt).

## Cause

As the tank starts, the varactors draw a net charge through vctrl, which lifts vctrl by about 46 mV on C2 alone. R then shares that charge with C1 at the time constant of R, C1 and C2 in series (about 13 ns), so vctrl falls back to about 3 mV above its start over some 50 ns. A held source absorbs that charge, so the held solve never saw it. Beside this, the held deck's VCO drifts by about -14 ppm a nanosecond over its first 15 ns, as the tank amplitude settles, and the vctrl ripple at the VCO rate raises the frequency by about 190 ppm over that of a held vctrl at the same mean.

## Fix

The solve now runs the free deck, exactly as the ten-cycle runs start, and times the VCO over the 4 ns before the divider release. One probe from the band's curve gives the imbalance of vctrl against C1 in that window. The runs then start with C2 lower than C1 by the offset that leaves the two level in the window (the imbalance scaled back by the filter's R, C1, C2 time constant), and with C1 moved by the curve's gain to the target. The leading run checks its own start (frequency within 200 ppm and an initial error within 50 ps of 0.3 ns) and is solved again by a secant step otherwise. The bench prints the remaining offset (solve_offset_ppm) and imbalance (start_imbalance_mv) of the run itself.

With the fix, the leading run of bench cycles started 46.8, 89.2 and 27.4 ppm off 4.8 GHz at tt, ss and ff, with vctrl 1.66, 0.92 and 1.82 mV above C1, each from the first run after the probe.
