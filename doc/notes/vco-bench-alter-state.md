# vco_bank bands out of order at ff

## Seen

The vco_bank bench at ff reported overlap_pct = -82 and, in a second run, 11. Bands 0 to 2 at vctrl 0.45 V were out of order (band 0 tuned the wrong way, band 2 sat above band 1), and band 1 at vctrl 0.45 V gave 5.21 GHz with a differential peak-to-peak of 6.5 V inside the bench but 5.315 GHz with 3.4 V when it was simulated alone from the same deck.

## Cause

The bench first changed the band bits and vctrl with alter on the sources between transients in one ngspice process. The operating point of a later transient then started from the state left by the earlier one, and some runs settled into a different large-signal state.

## Fix

The bits and vctrl are now parameters of the deck. Every run sets them with alterparam and rebuilds the circuit with reset before its transient, so each band starts from its own operating point and the same kick. The rerun at ff gave bands in order and overlap_pct = 41.6. Because reset also clears ngspice's analysis time, the bench prints rusage after each transient and sums the times.
