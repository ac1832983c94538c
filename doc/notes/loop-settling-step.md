# Settling run too coarse at 20 ps steps

## Seen

The first settling run on the continuous phase ran under a maximum step of 20 ps with ngspice's default truncation test (trtol 7). At tt it took 104350 points for 300 reference cycles and settled at 23.47 ps. The same deck under steps of 5 ps and 2 ps gave phase errors up to 6 ps away from the 20 ps run over the first 72 cycles, while the 5 ps and 2 ps runs agreed within 0.25 ps. With the truncation test at trtol 0.1 the run settled at 25.87 ps, 2.4 ps above the 20 ps run.

## Cause

The default test let the step reach the 20 ps ceiling everywhere, the detector's edges and pump pulses included. The rising edge of fb_clk (about 60 ps) then held three or four points, so the delays of the last TSPC, the detector and the pump, and the charge of each pump pulse, were integrated with an error of a few ps.

## Fix

The truncation test runs at trtol 0.3 under a 50 ps ceiling, which places steps of a few ps on the edges and pulses and leaves the quiet part of each cycle to long steps. A rising edge of fb_clk then holds about eight points between 10 and 90 % of the supply, against four at 20 ps steps, so its refined crossing is not limited by the sampling. Over the first 72 cycles at tt that run lies within 0.57 ps of the 2 ps run with 27004 points against 25795 for the 20 ps run. trtol 0.1 came within 0.23 ps with 37605 points and trtol 1 within 2.9 ps with 18765 points (all 0.5 us runs of the same deck).
