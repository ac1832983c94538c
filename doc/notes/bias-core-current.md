# Bias core current on the first cut

## What was seen

The first schematic of the bias leaf, with unit devices of W/L = 2/2 and a 5.2 kOhm source resistor, gave 86 uA on ibp_vco instead of 40 uA and 44 uA on ibn_bufd instead of 20 uA (operating point at tt, outputs held at 0.7 V). The NMOS gate node sat at 1.0 V, so the hand estimate of the unit overdrive was far off.

## Cause

The hand calculation took an NMOS transconductance factor of about 270 uA/V2 and ignored the body effect of the degenerated device. The kit's long-channel NMOS needs a larger gate voltage at 10 uA, and the beta multiplier current fell more slowly with the resistor than the square law predicts (exponent about 1.6 between 14 and 26 um of resistor).

## Fix

The unit NMOS is 4/4 and the unit PMOS 8/2 (four fingers), which leaves more headroom at 1.71 V. The source resistor was lengthened to 24.2 um of res_high_po_0p69 (about 12 kOhm). The outputs now read 41 uA (ibp_vco) and 20.8 uA (ibn_bufd) at tt, from the schematic.

## Run

Operating point and DC sweep of the bias netlist alone at tt, 25 C, 1.8 V, outputs held by sources at 0.4, 0.7 and 1.0 V.
