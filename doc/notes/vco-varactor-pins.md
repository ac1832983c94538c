# VCO varactor wired drain to tank

## Seen

In the first scratch deck of the VCO the tank stopped oscillating for vctrl below about 0.3 V, the differential tank resistance fell from about 940 ohm to 90 ohm at vctrl 0.05 V (small-signal AC of the tank with the pair removed, tt, 25 C), and the varactor drew 1.8 mA of DC current at 1.0 V across it. The band tuned by 2.6 % with most of the change below vctrl 0.85 V.

## Cause

The instance lines of sky130_fd_pr__pfet_01v8 take their nodes in the order d g s b. The scratch instances had the tank on the drain and vctrl on the gate, source and body, so the p+ drain to n-well junction was forward biased on every positive peak of the tank.

## Fix

The varactors M6 and M7 in vco.sch have the gate on the tank and drain, source and body on vctrl. The corrected device (W = 10 um, L = 0.5 um, 4.8 GHz, tt) gives the following small-signal capacitance and Q, which set the first cut of the varactor.

| Vgate - Vwell (V) | C (fF) | Q |
|---|---|---|
| -0.5 | 11.4 | 200 |
| 0 | 16.1 | 100 |
| 0.3 | 31.6 | 46 |
| 0.6 | 38.4 | 37 |
| 0.9 | 40.9 | 35 |
