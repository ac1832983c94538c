# C13 too close to C1

## What was seen

The first placement of C13 left 0.8 um between its MIM layer and the bottom plate of C1, and the cs tap for metal5 was a via4 drawn on C13's top plate. Magic's full DRC reported MiM cap spacing to unrelated metal3 (capm.11), via4 overlapping the MIM contact of the plate, and a metal5 stub narrower than 1.6 um (met5.1).

## Cause

Magic's deck keeps the MIM layer 1.34 um from any metal3 that is not its own bottom plate. The top plate of a cap_mim_m3_1 is the MIM contact itself, which no other contact may overlap, and the via4 landing was a 1.42 um square.

## Fix

C13 was moved 0.6 um further from C1 (1.4 um from C1's bottom plate), the via4 for cs sits on a metal4 tab below C13's top plate, and the metal5 line to the cs port is 1.6 um wide over the whole landing.

## Run

Magic's full DRC in a scratch run of layout/ilfd.tcl and `signoff run signoff/ilfd.toml --only drc,lvs,pex` (drc: no violation).
