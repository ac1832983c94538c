# TSPC reset on the output node

## What was seen

A ten-transistor divider was tried first: the output inverter was removed, q was taken from the third stage (x), and the reset was a single nmos from q to vss with no series cut. With the clock running in reset, the stage-three pmos fought the reset device in every clock-high phase, so q rose to 0.13 V and the two-stage chain drew 170 uA in reset. Releasing the reset at 12 phases of a 1.2 GHz clock gave runt pulses on q when the release fell between 0.42 and 0.5 of the period, just before the clock fell.

## Cause

The divider loop has an odd number of inversions, so a node forced by one device is always opposed by its own pull-up in one clock phase. A reset without a series cut is therefore ratioed. Releasing it while the precharge node is low lets q start rising at the release instead of at a clock edge.

## Fix

The reset stays on the precharge node b (series pmos M4 and shunt nmos M8), which holds x high and the first-stage node low without a fight. The output inverter is removed and q is the first-stage node, which is low in reset. The cell has 11 transistors. q is high for about 30 % of its period and rises on the falling edge of clk. Only rising edges of q are used downstream.

## Run

Scratch transients of the schematic netlist under /tmp/slim with the kit corner libraries, ss at 1.71 V and 125 C, and tt. Chain of three at 1.2 GHz behind 50 Ohm with 40 ps edges and 10 to 15 fF per output, 8/fin period up to 3 GHz at ss. Single stage at 147.5 MHz into 15 fF, where the worst droop of a held node was 0.14 V on b at ss. The release was swept over 8 and 12 phases, and the current in reset was 0.67 uA.
