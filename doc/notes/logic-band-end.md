# Band search failed at the reference ends

## Seen

With the ILFD window exactly 4.70 to 4.90 GHz at the calibrated code and bands 60 MHz apart, the band search ended in band_fail at both reference ends (design review, DR-24). In the directed Icarus test band_end_low (147.5 MHz, 1024-cycle window) bands 1 to 3 locked and counted 1057, 1044 and 1031 against a target of 1024, band 4 (4.69 GHz) ran free at 1041, and the logic set band_fail. Band 3 at 4.75 GHz reaches 4.72 GHz with vctrl a little below the preset, so the loop would have pulled it in. The test band_end_high at 152.5 MHz failed the same way with the run 1022, 1009, 997 just below the target.

## Cause

A band was chosen only when a run of locked bands bracketed the target count. Because the bands are one step apart, a locked band had to lie at or beyond each reference-end target, which asks for an ILFD window one band step wider than its own row guarantees.

## Fix

The search still prefers a bracket anywhere in the sweep and takes its band nearest the target. Without a bracket it accepts the end band of a run (its first band when the target lies above the run, its last when it lies below) if the target lies beyond that band by at most the largest step measured within the run, and among such end bands the one nearest the target, the earlier run on a tie. An end is judged only once its run has ended, at a band that does not continue it or at the end of the sweep, so that a run that goes on to bracket the target is not cut short. A run of one band has no step and never gives an end band. The rule adds registers, comparators and subtractors but no multiplier. With the lock timeout and count clear changes made at the same time, shelq_ctrl grows from 2507 to 2999 Yosys generic cells.

logic::choose_band restates the rule for the logic bench. Two of its earlier tests changed their answer: counts broken by a timeout (1040 1030, then 1020 1010) now give band 3, and the ss case whose run ends one count above the target gives its last band 4.

## Run

`tclsh benches/logic_directed.tcl` on the RTL before and after the change (Icarus), tests band_end_low, band_end_high, band_end_largest_step, band_end_last_band, band_beyond and band_bracket.
