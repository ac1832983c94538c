# Logic flow: standby power of the routed logic

## Seen

Bench logic_flow gives 0.539 mW for the routed logic in standby and 1.551 mW while locked (typical Liberty, clocks at 76.25 MHz, extracted parasitics). The standby row allows 0.02 mW and the architecture's budget 0.015 mW. Added to the transistor standby of 0.066 mW, the IP's standby goal of 0.2 mW is missed. The active row's 1 mW is missed too, while the IP's active goal of 36 mW is met (30.50 + 1.55 mW).

## Cause

In standby the sequencer clock and cnt_clk stop, but clk keeps clocking the register port (62 flops) and the clock gate's latch, as the architecture requires for the wake path. In the first routed run the clock pins of those flops took 0.193 mW and the clock buffers that CTS built for them 0.358 mW, with every data net still. Leakage is 14 nW. While locked, the sequencer's 190 flops, the counter's 20 and their clock buffers add about 1 mW.

## Fix

None in the flow, because the power is the clock load that the RTL keeps running. Meeting the standby goal needs an RTL change: the register port clocked only around a write (a clock gate enabled by we), or a slower clock for it in standby.

## Run

Bench logic_flow (`signoff sim signoff/shelq.toml logic_flow --corner tt`), OpenSTA report_power on the routed and extracted layout with the activities set in flow/power.tcl, and report_power -instances on the clock buffers for the split.
