# phase_ok never high on the first cut

## What was seen

With ref and fb 100 ps apart at 150 MHz, phase_ok stayed low on every cycle at tt, although the UP pulse was only about 0.5 ns wide. With an eight-stage delay line it was the opposite: phase_ok stayed high for a 1.2 ns error of either sign.

## Cause

The delay line was made of long-channel inverters (L = 1 um) whose output edge took about 1 ns to rise. The sampling flop triggered early on that slow edge. With eight stages the delay was 3.9 ns, past the end of any UP pulse. With two stages the flop sampled about 0.6 ns after the reference edge, while UP, which lasts the offset plus the reset overlap of about 0.45 ns, was still high.

## Fix

Two long-channel inverters (L = 1.3 um) are followed by two minimum inverters that restore a sharp clock edge. The delay from the buffered reference to the sampling clock is 1.03 ns at tt. phase_ok now stays high at 100 ps of offset and goes low at +1.2 ns and -1.2 ns.

## Run

Transient of the pfd netlist alone at tt, ref and fb through 50 Ohm with 40 ps edges, offsets of 0.1, 0.8 and 1.2 ns of either sign, 60 fF on up and upb and 20 fF on dn and dnb.
