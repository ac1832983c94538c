# Snake resistor off the grid

## What was seen

With R1 drawn at a finger length of 5.6825 um, Magic's full DRC reported a P+ poly resistor narrower than 0.35 um (P+ poly.1a) and poly resistor spacing to diffusion (poly.9) along the top bend of R1, in slivers 5 nm high.

## Cause

A finger of 5.6825 um is not a whole number of 5 nm grid steps, so the finger ends and the bend that joins them were rounded onto different grid lines, which left the 5 nm slivers.

## Fix

Every resistor length in the layout script is a whole number of 10 nm steps (5.94 um and 20.73 um), so both ends of each finger fall on the grid.

## Run

Magic's full DRC (drc style drc(full), `drc check` on the whole cell) in a scratch run of layout/ilfd.tcl: no error, and `signoff run signoff/ilfd.toml --only drc,lvs,pex` (drc: no violation).
