# Short end band at 152.5 MHz loses the ILFD at lock entry

## Seen

With the end-band rule in the logic, band_short_152 chose the band that the rule on the model gives at every corner, and locked at ss, but at tt and ff the loop never locked. The lock timeout fired 20 us after every lock entry, and each recalibration chose the same band again.

| Corner | Band, ILFD input from free at the preset | Half locking range | Error at lock entry |
|---|---|---|---|
| tt | 5, 15.6 MHz | 26.1 MHz | feedback 1.22 ns late |
| ff | 11, 34.9 MHz | 45.0 MHz | feedback 0.75 ns late |
| ss | 2 | 28.1 MHz | feedback 0.17 ns early (locked in 0.87 us) |

(offsets and ranges at the ILFD output)

## Cause

The window of this case ends at the ILFD row's 4.90 GHz, 20 MHz above the target. The feedback comes late at lock entry, so the first UP pulse charges C2 alone (R C2 is 14 ns). In a scratch rerun of the tt deck with code 4 and band 5 written, vctrl rose from 0.850 to 1.089 V within 1 ns of the first compared edge, which moves the VCO by about 43 MHz (Kvco about 180 MHz/V) from 21 MHz below the target to 22 MHz above it, past the window's edge. The ILFD is pulled from then on, its output runs slow, every cycle adds UP and vctrl stays at the pump's upper limit (1.65 V). The cold starts at 152.5 MHz lock only because the fitted windows at tt and ff reach 4.962 and 5.063 GHz (model), far beyond the row.

The late feedback follows from the fit. On the extracted core the first feedback edge comes from the fourth ILFD edge after the release at tt and ff (the third on the schematic), so with the release 466 ps after the reference falling edge the first feedback edge lags the first compared reference edge by about 0.5 to 1.2 ns. The bench's pump enables in one step, while the pump's V-to-I slews for about 0.36 us after cp_en (bench cp), so the first kick in the bench is larger than on chip. The fit does not carry that slew.

## Fix

None in the bench. The case keeps its window at the row, because it shows that a window that only just meets the ILFD rows does not survive the lock entry at 152.5 MHz. The lock entry needs a first feedback edge that does not lag (the dividers released earlier, or the first feedback edge made one ILFD edge sooner), a smaller first pump kick, or ILFD rows with room for the kick.

## Run

`tclsh benches/logic.tcl band_short_147 band_short_152` on scratch copies at tt, ss and ff with the logic of the end-band rule and the model fitted in this bench's own run, and the tt deck of band_short_152 rerun in ngspice with code 4 and band 5 written and vctrl written out.
