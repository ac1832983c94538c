# Reset overlap on the redrawn detector

## What was seen

The first cut of the redrawn detector, run alone at tt with 95 fF on up and upb and 25 fF on dn and dnb, gave UP and DN pulses of 376 and 398 ps at zero offset, where 200 ps was planned.

## Cause

The reset gate pulls up through two 1 um PMOS in series and the dynamic nodes yu and yd switch through 1 um devices while they also drive the pass gates and the 6 um output inverters. The reset rose 220 ps after yd fell, and up fell 211 ps after yu rose.

## Fix

The reset pull-up is 4 um, the clearing NMOS on xu and xd is 1.5 um, the dynamic-node devices are 2 to 3 um, the pass gates 1.5 um and 3 um, and the up drivers 6 um and 3 um. The pulse widths at zero offset, detector alone, schematic, are below.

| Corner | up | upb low | dn | dnb low |
|---|---|---|---|---|
| tt | 168 ps | 218 ps | 141 ps | 272 ps |
| ss | 222 ps | 262 ps | 194 ps | 339 ps |
| ff | 132 ps | 173 ps | 95 ps | 222 ps |

## Run

Transient of the pfd netlist alone, ref and fb at 150 MHz through 50 Ohm with 40 ps edges, widths measured at vdd/2 on the third cycle. Headers of signoff's corners (ss and ff written in the same layout).
