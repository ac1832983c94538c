# VCO gain not flat over the window

## Seen

On the band nearest 4.8 GHz, Kvco at vctrl 1.15 V is about half of its value at 0.85 V at tt and ff, and about a third at ss, where Kvco at 0.85 V is also about 1.5 times its tt value. The aim of Kvco within 20 % of its mid value over 0.55 to 1.15 V is not met on any corner. Figures are from the vco_bank bench (schematic) at each corner, tabled in the note "VCO bank missed its lowest band at ff".

## Cause

The large-signal capacitance of the pfet_01v8 varactors depends on how much of each cycle the gate spends above the accumulation knee, which lies near 0.1 to 0.3 V of gate over well. With the tank common mode near 1.0 V and a differential peak of about 1.5 V at tt, the tank peaks leave the knee behind as vctrl approaches 1.25 V, so the gain falls at the top of the window. The common mode follows the Vgs of the cross-coupled pair, from 0.91 V at ff to 1.16 V at ss, and the amplitude falls to 0.8 V at ss, so the curve both shifts and steepens with the corner.

## Fix

None in this cut. The loop relies on the 2-bit pump code set after the band search. A tank common mode that tracks the varactor knee (for example a pair sized so that ct sits higher at ff) would move the fall-off above 1.25 V, and remains to be tried.
