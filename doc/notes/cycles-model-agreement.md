# Model against the transistors on the ten-cycle step

Bench cycles runs the behavioural loop on its own step: the same band, ILFD and pump codes, the same start of vctrl and C1, the initial error that each transistor run measured (about +0.3 and -0.29 ns), and the same span after the first reference edge. The model is fitted at that operating point. The whole deck's own frequencies at the probe and at the start give f0 and the local gain, the band's curve gives the curvature, and the ILFD's locking strength comes from its phase against its input frequency in the two runs. The pump's charge slope and a run at no lag (which also gives the detector's timing) are taken at the start's vctrl and code, the filter from its admittance there, and the divider delay from the run's own ILFD clock and feedback edges. The row model_agreement_cycles holds the larger of the two starts' largest error differences, as a share of each start's initial error.

| Corner | Lagging start | Leading start | vctrl move, transistors (lag, lead) | vctrl move, model (lag, lead) |
|---|---|---|---|---|
| tt | 5.62 % | 12.21 % | 85.3, -83.6 mV | 74.1, -89.5 mV |
| ss | 1.86 % | 15.0 % | 88.0, -91.0 mV | 73.6, -104.3 mV |
| ff | 8.99 % | 10.64 % | 88.9, -86.6 mV | 82.9, -89.6 mV |

The figures come from bench cycles (schematic deck with the extracted ILFD core, 50 steps a VCO cycle) against the model fitted in the same bench run at the same corner.

The model corrects faster than the transistors from both starts, and the leading start agrees less well. Two parts of the model account for most of it.

- The pump. fit::pump_params gives the static offset (43 ps at tt) as a mismatch of the two currents, 191 uA up and 215 uA down at tt. The transistor pump's offset comes from its timing instead, so for wide pulses its two currents are nearly equal. At the start's vctrl, pump::run gives -59.6 fC for a feedback edge 280 ps early and -47.2 fC for 200 ps, where the model's pump gives -68.5 and -51.3 fC (15 and 9 % more). On the lagging side the two agree within 0.5 % from 100 to 280 ps.
- The charge's timing within a cycle. After each pulse the transistor vctrl springs back by 17 to 21 mV within about 0.5 ns, as the pump's switches turn off, and then hardly moves for some nanoseconds. The model's vctrl steps by the whole pulse charge over C2 and then relaxes toward C1. The model's proportional step is therefore larger in the first cycles, where the transistors correct least (6.5 against 7.4 ps in the first cycle of the lagging start at tt, 13.4 against 19.3 ps in the second).

The running tank's varactor load on vctrl (113 fF at tt, from top::varactor_load) is smaller than the still tank's (149 fF) that fit::filter holds, so a larger C2 does not explain the smaller steps.
