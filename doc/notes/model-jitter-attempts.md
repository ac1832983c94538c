# Jitter stretch goal at tt

The integrated jitter at tt (10 kHz to 40 MHz, model estimate from device noise and sensitivities) meets the row of at most 1.5 ps and, since the pump and bias weighting was corrected, the stretch goal of 1.2 ps on the fitted loop.

| Attempt | Loop | Jitter | Run |
|---|---|---|---|
| 1 | first-cut loop (Icp 260 uA, Kvco 87 MHz/V, 2.98 MHz) at band 8, ILFD code 6 | 1.009 ps | noise::budget at tt on the schematic, run A of the noise budget note |
| 2 | first fitted values (slope gain 340 uA, Kvco 139 MHz/V, 6.27 MHz) at band 7, ILFD code 6 | 0.883 ps | noise::budget at tt on the schematic, run B of the noise budget note |
| 3 | loop fitted on the current leaves, code 0 (slope gain 195 uA), ILFD code 4 | 1.47 ps | noise::budget run by hand on the fitted tt loop |
| 4 | as attempt 3 | 1.468 ps | whole bench run, `signoff sim signoff/shelq.toml model --corner tt` |
| 5 | as attempt 3, band 7, pump and bias white level weighted by the overlap's share and their excess by its square | 0.549 ps | `signoff sim signoff/shelq.toml model --corner tt`, note on the pump and bias weighting |

Attempts 1 to 4 weighted the pump's whole density by the overlap's share and so overstated its flicker noise. With the corrected weighting (attempt 5) the estimate meets the stretch goal.
