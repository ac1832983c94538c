# Logic flow: run time on two threads

## Seen

Bench logic_flow was meant to take about 10 minutes on two threads. On this machine, shared with other ngspice runs (load 8 to 16 on 8 cores), the final setting took 856 s of wall time and 1369 s of user CPU (`signoff sim signoff/shelq.toml logic_flow --corner tt`). Global routing took 3.5 minutes and detailed routing 9 minutes. Synthesis, floorplan, placement and clock tree synthesis take under 1.5 minutes together, and extraction, timing at both corners and power about half a minute.

| Setting | Wall (s) | User CPU (s) | Slow setup slack (ns) |
|---|---|---|---|
| utilisation 40 %, density 0.6, setup margin 0.1 ns | 1011 | 1534 | +0.120 |
| utilisation 35 %, density 0.5 | 916 | 1358 | -0.025 |
| setup margin 0.4 ns | 856 | 1235 | -0.006 |
| setup margin 0.1 ns, count bus bounded by two clk periods | 856 | 1369 | +0.080 |
| register port clock gate, acceptance limit register | 1144 | 2036 | +0.477 |

## Cause

Pin access runs twice, once before global routing and again at the start of detailed routing, about 1.5 minutes each. Global routing then repairs timing on its own parasitics for about 1.5 minutes, because they read 0.2 to 0.4 ns worse than the extraction. Detailed routing starts from 2300 to 2700 violations and needs five iterations. When its antenna check finds a net, it inserts a diode and routes again, which cost 3.5 minutes in the first run. The run with the register port's clock gate found an antenna net twice and routed three times, 16 minutes of detailed routing in all.

## Fix

None that keeps the stock flow and the slow setup slack. The looser placement saved 10 % and lost the slack (note on the looser placement). The bench's time-out is 25 minutes, and its CPU adds about 23 CPU-minutes to the sign-off run.

## Run

The four runs above of bench logic_flow, the routed and extracted layout, on two threads.
