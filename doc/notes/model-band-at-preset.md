# Model and whole deck chose the band at 0.85 V

## Seen

fit::choose_band took each band's fitted frequency at 0.85 V, and top::choose_band measured each band at 0.85 V, while the logic's band search runs with vctrl at the bias leaf's preset, which follows the supply (0.850, 0.807 and 0.893 V at tt, ss and ff). A target within about 9 MHz of the midpoint between two bands (Kvco about 200 MHz/V times 0.043 V) would get a band that the logic does not choose, and the model, loop, cycles and spur benches would then judge that band.

## Cause

The band choice was written when the preset was 0.85 V at every corner, before the preset divider followed vdd.

## Fix

fit::corner fits the preset first, and fit::choose_band evaluates each fitted band at it. top::choose_band measures each band at top::preset_level, the preset fitted once in the run. A test gives a bank whose nearest band to 4.78 GHz is band 5 at 0.85 V and band 6 at 0.893 V.

## Run

Bench model at ff (`signoff sim signoff/shelq.toml model --corner ff`, schematic blocks with the extracted ILFD, model) chose bands 14 and 10 for the two reference ends, as before, and the closing run of 78055f1 chose the same bands as the run before at every corner.
