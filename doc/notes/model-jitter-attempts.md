# Jitter stretch goal at tt

The integrated jitter at tt (10 kHz to 40 MHz, model estimate from device noise and sensitivities) meets the row of at most 1.5 ps and misses the stretch goal of 1.2 ps on the fitted loop. In the budget runs of the noise budget note the pump's flicker noise set the total.

| Attempt | Loop | Jitter | Run |
|---|---|---|---|
| 1 | first-cut loop (Icp 260 uA, Kvco 87 MHz/V, 2.98 MHz) at band 8, ILFD code 6 | 1.009 ps | noise::budget at tt on the schematic, run A of the noise budget note |
| 2 | first fitted values (slope gain 340 uA, Kvco 139 MHz/V, 6.27 MHz) at band 7, ILFD code 6 | 0.883 ps | noise::budget at tt on the schematic, run B of the noise budget note |
| 3 | loop fitted on the current leaves, code 0 (slope gain 195 uA), ILFD code 4 | 1.47 ps | noise::budget run by hand on the fitted tt loop |
| 4 | as attempt 3 | 1.468 ps | whole bench run, `signoff sim signoff/shelq.toml model --corner tt` |

The stretch goal needs a quieter pump mirror (the small mirror that copies the bias into the UP branch) or a lower bandwidth, both outside the model's own files.
