# Logic flow: standby power of the routed logic

## Seen

Bench logic_flow gave 0.539 mW for the routed logic in standby and 1.551 mW while locked (typical Liberty, clocks at 76.25 MHz, extracted parasitics). The standby row allows 0.02 mW and the architecture's budget 0.015 mW. Added to the transistor standby of 0.066 mW, the IP's standby goal of 0.2 mW is missed. The active row's 1 mW is missed too, while the IP's active goal of 36 mW is met (30.50 + 1.55 mW).

## Cause

In standby the sequencer clock and cnt_clk stop, but clk kept clocking the register port (62 flops) and the clock gate's latch, as the architecture requires for the wake path. In that routed run the clock pins of those flops took 0.193 mW and the clock buffers that CTS built for them 0.358 mW, with every data net still. Leakage is 14 nW. While locked, the sequencer's 190 flops, the counter's 20 and their clock buffers add about 1 mW.

## Fix

The register port now has its own clock gate (shelq_clock_gate, as for the sequencer), enabled by a write, by a loss toggle that loss_seen has not yet followed, and in reset (note on the register port's gate and reset). The port's flops and their nine clock buffers then stop both in standby and while locked, and flow/power.tcl holds that gate's latch low and cuts its AND in both modes. The ILFD acceptance limit is a new register of the port, so the port holds 69 flops (seven for the limit).

| Figure, bench logic_flow at the typical Liberty | Before | After |
|---|---|---|
| Standby (mW) | 0.539 | 0.2097 |
| Locked (mW) | 1.551 | 1.2673 |

The standby row is still missed. Of the 0.2097 mW, 0.205 mW is taken by 13 clkbuf_16 cells that CTS places between the clk port and the two clock gates, each about 15 uW at 76.25 MHz. Four lie on the way to the two AND cells of the gates and nine on the way to the two latches, and five of these are a chain of delay buffers that CTS inserts to match the latches' clock latency to that of the flops behind the gates. The two latches take 4.2 uW, and the rest is under 0.1 uW. The RTL leaves only the two latches and two AND cells on clk in standby, so a clock tree without the delay chain and with small buffers ahead of the gates would bring the logic to roughly 0.01 mW and the IP to about 0.08 mW. That is a setting of the flow's CTS (buffer list or latency balancing), not of the RTL or of the power activities.

## Run

Bench logic_flow (`signoff sim signoff/shelq.toml logic_flow --corner tt`), OpenSTA report_power on the routed and extracted layout with the activities set in flow/power.tcl. The split comes from report_power -instances on the clock buffers and latches of the second run's 5_route.odb and SPEF with flow/power.tcl in standby mode.

## Third attempt: a clock tree of small buffers without insertion delay

The stock flow's clock tree step was given CTS_ARGS of `-sink_clustering_enable -repair_clock_nets -no_insertion_delay -buf_list {clkbuf_1 clkbuf_2 clkbuf_4}`. Timing still met every row (setup +0.604 and +3.172 ns, hold +0.597 and +0.115 ns at the slow and fast Liberty, no routing violation), and the power while locked stayed at 1.266 mW, but the standby figure rose to 1.413 mW. The cause was not found in the time the run allowed (the split by instance was not taken), so the setting was not kept and flow/config.mk stands as in the second attempt. The IP's standby goal stays missed at 0.066 + 0.210 = 0.276 mW against 0.2 mW.

Run: `signoff sim signoff/shelq.toml logic_flow --corner tt` on a scratch branch with the CTS_ARGS line added to flow/config.mk, 2026-12-22.
