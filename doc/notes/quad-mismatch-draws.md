# Quadrature spacing over 4 deg in one mismatch sample

## Seen

Bench quad at tt with 20 fixed-seed samples gave 4.563 deg in sample 13, against at most 4 deg. The 19 other samples were at most 3.568 deg. The bench had given 3.84 deg at worst before.

## Cause

The quad chain (vco_buf_div, cml_div2, cml2cmos, bias) did not change, but the bias leaf gained the replica that sets the ILFD's injection gate bias. Mismatch values are drawn per device in netlist order, so the new devices moved every later draw, and each sample now holds another realisation of the chain's mismatch. With a worst sample of 3.84 deg of 4, the chain had too little margin for the spread of 20 samples.

## Fix

A sensitivity run showed that the four cml2cmos converters, not the CML latches, gave most of the error. Their first three stages were doubled in width (input inverter and dummy 20 um and 8 um, second stage 8 um and 3.2 um, third stage 18 um and 7.2 um). The 20 samples then gave at most 3.61 deg (sample 13) at tt, and the converters drew 7.115 mA in place of 5.98 mA. The attempts are listed in the note on the quad_mismatch attempts.

## Run

Whole `.ci/run` on a clean clone, bench quad, 20 samples at tt, for the failure. `signoff sim signoff/shelq.toml quad --corner tt` (schematic) for the fix.
