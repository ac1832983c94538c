# Wrong charge sign at the top of the window

## What was seen

The pfd_cp bench at tt, with vctrl held at 1.25 V, gave a net charge of -15.2 fC per reference cycle with the reference 10 ps ahead of the feedback, where a positive charge was expected. The zero-charge offset there is 71 ps (the feedback leads), against -10 ps at 0.45 V and -2 ps at 0.85 V, so the dead-zone check fails at 1.25 V while the static error (71 ps) stays inside its 100 ps row.

## Cause

The replica amplifier in the pump is a five-transistor follower with an NMOS lvt input pair and a 52 uA tail. At 1.25 V it holds the dummy node at only 1.17 V on average, because the dummy carries the whole steered current of one half during each detector pulse. Every switch-over then moves ncas and pcas by about 80 mV more than at mid window, and the charge shared with the output is one-sided.

## Fix

Not done yet. The follower needs an output stage that can sink and source the full pump current at both ends of the window (a class-AB or a second gain stage), or a larger dummy capacitor together with a faster loop, and the bench must then show a positive charge at +10 ps at all three levels.

## Run

benches/pfd_cp.tcl at tt with the header of signoff's tt corner written by hand (kit section tt, 25 C, 1.8 V), and a debug transient of the same deck at 1.25 V printing the average of vdum and the extremes of ncas and pcas.
