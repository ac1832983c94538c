# Ten-cycle run wrote half its vectors

## Seen

The first run of bench cycles with the ILFD clock among its vectors stopped after both ten-cycle runs with `key "v(xtop.xpll.ilfd_p)" not known in dictionary`. ngspice itself reported no error, and the record held only the vectors before the ILFD nodes.

## Cause

The vector list was a Tcl list written over two lines, so the newline inside it reached the deck and split the wrdata line in two. ngspice wrote the first line's vectors and took the rest for a separate command, which it ignored without an error.

## Fix

The list is now built with `list` and a line continuation, so the deck gets one wrdata line. The bench reads every vector it needs from the record, so a missing one still fails the bench instead of passing unseen.
