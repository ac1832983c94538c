# Short end bands lost once the pump's wake is modelled

## Seen

With the logic bench's pump following the transistor pump's wake after cp_en, band_short_147 lost the ILFD at lock entry at ss and ff (entry errors -0.18 and +0.27 ns at the release), and band_short_152 at ss (-0.12 ns). Without the wake all three had locked, and band_short_147 still locked at tt (1.02 us after the pump enable).

## Cause

The pump has no current for about 290 ns after cp_en, while its V-to-I amplifier slews from vdd, and then reaches full current within about 40 ns (fit::pump_wake, schematic bias and cp). The sequencer enabled the pump with the release of the dividers, so the detector ran for about 45 reference cycles with no pump while the VCO stayed at its band's offset. The short bands lie 8 to 11 counts from the target at a 2048-cycle window, which is about 0.16 ns of phase drift a count over 330 ns, so the first pulses with current met an error of 1.1 to 1.8 ns more than at the release, toward the near window edge on every case that was lost.

## Fix

The sequencer enables the pump 20 clk cycles ahead of the release, with the dividers held (attempt 3 in the note on the lock entry kick). The pump's current then starts 20 to 70 ns after the release, and band_short_147 locked at tt, ss and ff. band_short_152 stays lost at every corner, on the release lag alone.

## Run

`LOGIC_CASES="band_short_147 band_short_152" signoff sim signoff/shelq.toml logic --corner C` at tt, ss and ff, model fitted in each run, before and after the change to the sequencer.
