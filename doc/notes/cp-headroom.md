# Pump current low on the first cut

## What was seen

The first pump schematic gave 234 uA where 260 uA was expected at icp_code 01, vctrl 0.85 V, tt. The PMOS source devices had only 0.15 to 0.22 V across them, and the steering switches dropped up to 0.25 V.

## Cause

The kit's pfet_01v8 needs about 1.1 to 1.2 V of gate drive at these densities, so the cascode bias diode (MPCB) set vcp too high and pushed the source devices toward triode. The PMOS steering switches, with their body on vdd, had a raised threshold from body effect and little gate drive above a 0.9 V source.

## Fix

The PMOS units were doubled in width (40 um a 65 uA unit, L = 0.5 um), MPCB was cut to W = 1.2 um and MNCB to W = 0.6 um, so the source devices of both halves sit near 0.25 to 0.3 V. The steering switches are nfet_01v8_lvt (16 um) and pfet_01v8_lvt (32 um) with the PMOS pair in its own well on pcas. The cp bench at tt now reads 259.0 uA up and 257.7 uA down at 0.85 V, with at most 1 % mismatch over 0.45 to 1.25 V (schematic).

## Run

DC operating points of the cp netlist with the bias leaf at tt, 25 C, 1.8 V, steering held statically, vctrl held by a source.
