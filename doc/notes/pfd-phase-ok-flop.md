# phase_ok sampling flop too weak at ss

## What was seen

In the redrawn detector, phase_ok is a TSPC flop clocked by the rising reset, sampling the error pulse (up or dn) delayed through a res_high_po and a MIM capacitor. With 0.42 um devices in the flop, phase_ok rose to only 1.27 V at ss with a clean input, and a 1.2 ns error left it at 0.3 V instead of low.

## Cause

The reset pulse, which is the flop's clock, lasts about 200 ps. Three 0.42 um NMOS in series could not discharge the second stage in that time, so the output stage was only partly driven before it was left floating.

## Fix

The second-stage NMOS are 1 um and the output stage is 2 um and 1 um. The delay resistor was then shortened to L = 7 um for an RC of about 0.7 ns. Because the flop samples when the later of the two edges arrives, one flop covers both signs. While en is low the flop output is forced low, so phase_ok stays low after en rises until a reset edge has sampled a real cycle (with the feedback stopped, it stays low).

| Corner | phase_ok low for errors over | high at 0.1 ns | low at 1.2 ns |
|---|---|---|---|
| tt | 0.74 ns | 1.83 V | 0.00 V |
| ss | 1.02 ns | 1.74 V | 0.01 V |
| ff | 0.52 ns | 1.92 V | 0.00 V |

## Run

Transient of the pfd netlist alone at each corner, ref and fb through 50 Ohm with 40 ps edges, offsets of 0.1 ns and 0.5 to 1.2 ns in 50 ps steps of either sign, phase_ok read on the third cycle. A second run holds en low for 30 ns with the reference running and the feedback stopped, then raises en. The detector drew 32 nA with en low at tt.
