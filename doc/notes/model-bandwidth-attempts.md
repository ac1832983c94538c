# Loop bandwidth above 3.9 MHz at tt

The closed-loop bandwidth of the fitted model must lie between 2.1 and 3.9 MHz at the selected band, worst over both ends of the reference range. At tt it lies above 3.9 MHz at every pump code, and the pump table can only pick the code.

| Attempt | Pump | Kvco at the operating point | Bandwidth, 147.5 and 152.5 MHz | Run |
|---|---|---|---|---|
| 1 | code 1 for every band, model on the dc current (260 uA) | 109 MHz/V | 3.77, 3.80 MHz | bench model at tt before the per-corner fit (first whole run) |
| 2 | code 1, slope gain 361 uA | 117, 102 MHz/V | 5.67, 4.90 MHz | bench model at tt, scratch run with the first-cut pump, VCO and ILFD |
| 3 | code 0 for every band, slope gain 195 uA | 167, 181 MHz/V | 4.32, 4.68 MHz | bench model at tt, scratch run with the current leaves (figures in the model results) |
| 3, ss | code 0 for every band, slope gain 155 uA | 168, 155 MHz/V | 4.11, 3.78 MHz | bench model at ss, run by hand with the current leaves |
| 4 | code 0 for every band, slope gain 195 uA, bands 9 and 5 | 167, 181 MHz/V | 4.32, 4.68 MHz | whole bench run, `signoff sim signoff/shelq.toml model --corner tt` (stopped later in the relock step) |
| 4, ss | code 0 for every band, slope gain 155 uA, bands 4 and 1 | 168, 155 MHz/V | 4.11, 3.78 MHz | whole bench run, `signoff sim signoff/shelq.toml model --corner ss` |
| 5 | code 0 for every band, VCO bank widened for the band search with the varactor kept at 31.5 um (a 28 um varactor lost vco_drift_high at ff) | 168 to 189 MHz/V over the bands at tt, 173 to 200 at ss | tt 4.21, 4.39; ss 4.07, 4.82; ff 3.82, 4.29 MHz; margin 57.0, 56.4, 54.4 deg | `signoff sim signoff/shelq.toml model --corner C` at tt, ss and ff |

Attempt 2 showed the slope gain of the first-cut pump at 1.39 times its dc current, which is why the table was set to code 0, the lowest current. In attempt 3 the pump's slope gain has come down to its dc current, but the VCO gain on the selected bands has risen to 155 to 181 MHz/V, so code 0 still gives 4.32 to 4.68 MHz at tt and 3.78 to 4.11 MHz at ss. The phase margin stays at 56.7 deg or more (56.74 deg worst in attempt 4), against at least 45 deg. The bandwidth scales close to Icp R Kvco, so the row needs Kvco near 140 MHz/V at code 0, or a lower Icp R, which is outside the model's own files.

Attempt 5 measured the row at all three corners for the first time. The low end (2.1 MHz) holds with margin, and the high end is missed at every corner at the lowest pump code. The VCO gain attempts (note on the VCO gain at the operating point) show that the varactor cannot shrink far enough without losing the drift rows, and the ss to ff spread of Kvco is larger than the 1.86 times that the row allows with a code chosen by band alone. The remaining fix is a pump code chosen from a VCO gain counted during the band search, with a lower pump unit current.
