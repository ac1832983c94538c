# Settling run moved by its own reset gate

## Seen

The first form of vco_feedback counted its phase only while div_rst was low, through a factor linear in the reset voltage over the whole supply (1 at 0 V, 0 at 1.8 V). At tt with 5 ps steps, its phase errors over the first 72 reference cycles lay up to 6.7 ps from those of the same deck with a steep tanh about mid-supply in place of the factor. The first errors of the two runs were within 1.4 ps, so the difference grew during the run.

## Cause

div_rst is driven through 1 kOhm and loads the reset gates of two TSPC stages, whose clock switching couples small pulses onto it. In a 60 ns run of the same deck at tt (5 ps steps) they reach 9.3 mV after the release and average 0.21 mV. With a factor linear over the whole supply, every such pulse stopped the phase for a moment. On average the block lost 0.012 % of its phase, as if the VCO ran 0.56 MHz slow, and the loop had to make that up.

## Fix

The factor is linear only between 30 and 70 % of the supply and clamped outside, so the coupled pulses never reach it. With it, the run lies within 0.22 ps of the run with the tanh. The factor stays linear across the release ramp, so the trapezoidal rule integrates the held time almost exactly wherever the time points fall. The steep tanh did not, and moved the first edge of the block alone by 3.3 ps between step sizes.
