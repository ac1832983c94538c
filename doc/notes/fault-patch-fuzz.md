# Pump fault patch landed on the wrong device

## Seen

The patch of the pump fault (MNR drawn with six fingers) was made against the pump schematic before it was redrawn with wires. On the redrawn schematic `patch -p1` still applied it, with fuzz 2 and an offset of 8 lines, but the hunk changed MNB2, whose lines read the same, and left MNR as it was.

## Cause

The hunk's context lines (L, W, nf and the area expressions) are the same for every device of that size, so with fuzz the patch found another device.

## Fix

The patch is made against the redrawn schematic and applies without fuzz or offset. The netlist of a patched copy differs from the clean one in the line of XMNR alone (W=12 nf=6). The fault then failed loop_bandwidth_low at every corner in the closing run of 78055f1.

## Run

`patch -p1 --dry-run` on the redrawn schematic, then the patched copy netlisted with scripts/netlist.tcl and diffed against build/netlist/cp.spice.
