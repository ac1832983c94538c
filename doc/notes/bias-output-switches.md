# Bias output switches

## What was seen

The bias leaf gates each current output with one series switch instead of a gate pass pair, a clamp and an inverter. In the first cut every switch was 1 um wide, with a pmos on ibp_ilfd (gate standby) and lvt nmos on ibn_bufd and ibn_bufi. Loaded by the consumers' diode devices and the cml_div2 and cp leaves, ibp_ilfd gave 6.1 uA instead of 19.4 uA at tt, and at ss (1.71 V, 125 C) ibn_bufd and ibn_bufi gave 21.9 and 22.2 uA where the gated mirrors had given 27.6 and 34.5 uA. A pfet_01v8_lvt with L = 0.15 um stopped the run, because the kit models that device only from L = 0.35 um.

## Cause

The ILFD's diode pmos holds ibp_ilfd at 0.40 to 0.56 V, which is too low for a pmos switch to conduct. The sourced outputs sit near 0.85 V at ss, so a narrow nmos switch with its gate at vdd has little overdrive.

## Fix

ibp_ilfd uses an nmos switch driven by the standby inverter (act). The lvt switches on ibn_bufd and ibn_bufi are 4 um wide, and the switches on ibp_vco and ibn_cml are 2 um wide. Every output is now within 2 % of the old gated mirrors at tt, ss and ff, and the leaf has 31 transistors instead of 49.

## Run

Operating points of the bias netlist under /tmp/slim at tt (1.8 V, 25 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C), with the consumers' diode devices and the cml_div2 and cp leaves on the outputs, in the enabled, disabled and standby states.
