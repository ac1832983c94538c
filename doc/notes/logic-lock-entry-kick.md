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

The late feedback follows from the fit. On the extracted core the first feedback edge comes from the fourth ILFD edge after the release at tt and ff (the third on the schematic), so with the release 466 ps after the reference falling edge the first feedback edge lags the first compared reference edge by about 0.5 to 1.2 ns. The bench's pump enabled in one step. The transistor pump's wake after cp_en is taken up under attempt 2, where it turns out to be a dead time rather than a slow start.

## Attempt 1

None in the bench. The case keeps its window at the row, because it shows that a window that only just meets the ILFD rows does not survive the lock entry at 152.5 MHz. The lock entry needs a first feedback edge that does not lag (the dividers released earlier, or the first feedback edge made one ILFD edge sooner), a smaller first pump kick, or ILFD rows with room for the kick.

## Attempt 2: the pump's wake in the model

The bench's pump now follows the transistor pump after cp_en. A fit deck holds vctrl at the preset level, steers one pump up and one down, each with its own bias leaf, and raises cp_en through 1 kOhm (fit::pump_wake, 1.5 to 3 s of CPU). Each current is averaged over 5 ns, divided by its settled value and reduced to the corners of a line within 1 % of it. The deck multiplies the pump's currents by these gains on the time since cp_en rose.

Neither current ramps. Both stay below 2 % of their settled value for about 290 ns, the V-to-I amplifier's slew from vdd, and then rise to full current within about 40 ns, through a glitch of up to 1.3 times the settled current over 5 ns. Before it the UP switch passes a reverse current of about 5 % of its settled value for 10 ns.

| Corner | Down above 2 % | Half current (down, up) | Reverse UP current |
|---|---|---|---|
| tt | 305 ns | 343, 345 ns | 6.9 % at 312 ns |
| ss | 286 ns | 328, 332 ns | 5.6 % at 297 ns |
| ff | 299 ns | 331, 334 ns | 4.6 % at 302 ns |

(fit::pump_wake at the preset level, pump code 0, schematic bias and cp)

On chip the detector therefore runs for about 300 ns (45 reference cycles) with no pump, and the phase error that the first pulses meet is the release lag plus the drift of a VCO left at its band's offset. A band k counts from the target at a 2048-cycle window drifts by about 0.16 ns a count over 330 ns, so the short bands (8 to 11 counts off) arrive with 1.1 to 1.8 ns more error, late on the bands below the target and early on those above it.

| Corner | band_short_147 | band_short_152 |
|---|---|---|
| tt | pass, entry +1.14 ns, lock 1.02 us | miss, entry +1.24 ns |
| ss | miss, entry -0.18 ns | miss, entry -0.12 ns |
| ff | miss, entry +0.27 ns | miss, entry +0.62 ns |

(model fitted in each run, entry error at the release, lock time from the pump enable)

The wake makes the model agree with the transistors, but it fails band_short_147 at ss and ff and band_short_152 at ss, which the bench without it met. It is kept for attempt 3 and is not adopted alone. The loop and cycles benches hold cp_en high from the start, so their model rows do not see the wake, and bench cycles and bench model run at tt on this change gave the figures of the closing run (model_agreement_cycles 12.46 %, relock 1.256 us, phase margin 56.99 deg, loop bandwidth 4.152 to 4.337 MHz).

## Attempt 3: the pump enabled ahead of the release

The sequencer now holds the dividers for 20 clk cycles at lock entry with cp_en high (controls 0101111), then releases them with the loop closed (0101011). The VCO band is switched at the start of the hold, so the tank and the ILFD also settle for 20 cycles before the release. The detector sees no feedback edge while the dividers are held, and its UP stays set, but the pump has no current yet. The release comes 262 ns (152.5 MHz) and 271 ns (147.5 MHz) after cp_en, ahead of the earliest current of any corner (286 ns, down at ss), so only 20 to 70 ns of drift is left before the pump acts. A bias that woke faster would dump UP charge during the hold, so the wake must stay longer than the hold, with margin. The bench checks the hold's length and the controls at the pump enable and at the release, and the lock and loss times are now counted from the release. On the sequencer without the hold, c1_at_0v at tt reports the release 0.0 clk cycles after the pump enable and controls 0101011 at it.

| Corner | band_short_147 | band_short_152 |
|---|---|---|
| tt | pass, entry +1.11 ns, lock 0.99 us | miss, entry +0.72 ns |
| ss | pass, entry +0.27 ns, lock 0.89 us | miss, entry +0.28 ns |
| ff | pass, entry +0.34 ns, lock 0.89 us | miss, entry +0.95 ns |

(model with the wake, fitted in each run; lock time from the release)

With attempts 2 and 3 together, the whole logic bench at tt missed only band_short_152 of its 17 cases (fit 533 s, 1103 s of CPU in all). The cold starts locked 0.89 and 0.97 us after the release, standby_1ms and refdiv_in_div_rst relocked 1.94 us after the wake write (1.61 us with the earlier sequencer and a pump that starts at once, scratch run at tt, because the relock after standby also waits for the pump), and never_pulls_in reported its loss 20.00 us after the release. The directed bench (12 tests) and the reset bench (0 unknown of 52 outputs) are clean. Both changes are kept, because the model now follows the transistor pump and the sequencer no longer depends on a pump that starts at once. band_short_152 stays lost at tt and ff, and at ss it is now lost as well, where the bench without the wake had locked it.

## Why the row stays out of reach

The error at the release spans a whole ILFD period, because the release falls anywhere between ILFD edges. With the release delay R, the divider delay D, the first feedback edge on ILFD edge n and the ILFD period Ti (a reference half period is exactly 4 Ti), the first feedback edge lags the first compared reference edge by more than R + D - (5 - n) Ti and at most R + D - (4 - n) Ti.

| Corner | R + D | n | Lag at 152.5 MHz | With n one lower |
|---|---|---|---|---|
| tt | 1.154 ns | 4 | 0.33 to 1.15 ns | -0.49 to 0.33 ns |
| ss | 1.406 ns | 3 | -0.23 to 0.59 ns | -1.05 to -0.23 ns |
| ff | 0.981 ns | 4 | 0.16 to 0.98 ns | -0.66 to 0.16 ns |

(R, D and n from the divider deck of the fit, extracted ILFD core)

Each short-band case tolerates an error only toward its far window edge. band_short_152 has its near edge 20 MHz above the target and was lost at lags of 0.68, 0.82 and 1.12 ns at tt (three entries of a scratch run with the code and band written, pump without its wake), while it locked at -0.17 ns at ss. band_short_147 locks at lags up to 1.14 ns and is lost at leads. A useful entry error therefore lies within a few tenths of a nanosecond either way, and no release can give that at all three corners, because R + D alone moves by 0.43 ns between ff and ss and the lag spans 0.82 ns at each corner.

The logic cannot move the release by less than a reference half period, which is 4 Ti. The first edge count cannot be lowered in tspc_div2 alone either. Every stage of the /8 is the same cell and toggles on the falling edge of its input, so with q low in reset the /8's first rising edge falls on the fourth falling ILFD edge, and with q high in every stage on the fifth. Only the first stage held high in reset (its own cell, or xdiv1 with a set input in the PLL netlist) gives the third edge, and that centres tt but moves ss and ff to leads of up to 1.05 and 0.66 ns. The pump table already sets code 0 on every band, the lowest current, so a smaller first kick needs a smaller pump current at entry or a larger C2, and the kick could instead be met by ILFD rows with room above and below the target.

The row stays at one failure of 17 cases at tt (band_short_152), and the row of every corner at one failure at each of tt, ss and ff. The smallest entry error at which the case was lost is +0.28 ns (attempt 3 at ss), against +0.72 and +0.95 ns at tt and ff.

## Run

`tclsh benches/logic.tcl band_short_147 band_short_152` on scratch copies at tt, ss and ff with the logic of the end-band rule and the model fitted in this bench's own run, and the tt deck of band_short_152 rerun in ngspice with code 4 and band 5 written and vctrl written out. Attempts 2 and 3: `LOGIC_CASES="band_short_147 band_short_152" signoff sim signoff/shelq.toml logic --corner C` at tt, ss and ff, and the whole `signoff sim signoff/shelq.toml logic --corner tt` with attempt 3. The entry errors at which band_short_152 was lost without the wake, and the relock and the hold's check on the earlier sequencer, come from scratch copies of the bench that read the fit of those runs, with the code and band written where stated.
