# Snake resistors extracted short

## What was seen

The first layout drew R1 as a four-finger snake of res_high_po_0p35 with each finger 5.6825 um long, so that the fingers add up to the schematic's 20 um. `signoff extract signoff/ilfd.toml ilfd` refused the match: R1 is L = 20 in the schematic and L = 18.95 in the layout.

## Cause

Magic measures a snake along its centre line, and every bend between two fingers counts for less than the two finger ends that it joins. With this generator a bend takes off about 1.26 um in the four-finger R1 and about 0.91 um in the five-finger bank resistors (five fingers of 20 um extract as 96.36 um).

## Fix

The finger length is set from the extracted value and kept on the 5 nm grid: 5.94 um for R1 (nx 4, extracted 19.99 um) and 20.73 um for R2 to R7 (nx 5, extracted 100.01 um). Both are within the 1 % that LVS allows.

## Run

`make layout` and `signoff extract signoff/ilfd.toml ilfd`, then `signoff run signoff/ilfd.toml --only drc,lvs,pex` (lvs: 36 devices and 13 ports match).
