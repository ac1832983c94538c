# quad_mismatch attempts

The row holds quad.spacing_error_deg to at most 4 deg in each of 20 fixed-seed mismatch samples at tt. The quadrature budget is 1 deg sigma for each gap. The devices were first ranked by a sensitivity run, and then the cml2cmos front end was sized up.

## Sensitivity run

Each device of vco_buf_div, cml_div2 and one cml2cmos was given its own mismatch sigma as a series gate offset (3 sigma for the final rows, scaled back), one device at a time, in the quad deck at nominal tt. The four rising-edge gaps were averaged over the nine measured cycles. The kit's mismatch is a threshold shift of Avt/sqrt(WL) (3.356 mV um for nfet_01v8, 5.456 for nfet_01v8_lvt and 5.856 for pfet_01v8). Note that the nfet_01v8 model multiplies it by a size factor, which is about 1.45 to 1.6 at L = 0.15 um and about 1.2 at L = 0.3 um. A linear model built from these gaps gave a mean of 2.14 deg and a spread of 0.95 deg over random draws, against 2.2 deg and 0.96 deg in the 20 fixed samples, so it was used to rank the devices and to estimate the sigma.

| Device (as drawn before) | Shift of its own gaps per sigma, before | After |
|---|---|---|
| cml2cmos MA2, input inverter nfet 4 um | 0.65 deg | 0.51 deg |
| cml2cmos M2P, second stage pfet 4 um | 0.46 deg | 0.40 deg |
| cml2cmos M3N, third stage nfet 3.6 um | 0.53 deg | 0.26 deg |
| cml2cmos MA1, input inverter pfet 10 um | 0.27 deg | 0.26 deg |
| cml2cmos M2N, second stage nfet 1.6 um | 0.21 deg | 0.14 deg |
| cml2cmos M4P, driver pfet | 0.14 deg | 0.16 deg |
| vco_buf_div input pair, each device | 0.35 deg | unchanged |
| cml_div2 clock pairs, each of four devices | 0.20 deg | unchanged |

The CML latch pairs, loads, tails and every resistor were each about 0.1 deg or less. The converters set most of the error because the CML output reaches the input inverter's gate at only about 6 V/ns, and each inverter's drive mismatch turns into a delay of its active edge.

| Estimated sigma of one gap | vco_buf_div | cml_div2 | four cml2cmos | Total |
|---|---|---|---|---|
| Before | 0.50 deg | 0.45 deg | 1.43 deg | 1.58 deg |
| After | 0.50 deg | 0.45 deg | 1.10 deg | 1.29 deg |

These sigmas are estimates from the sensitivities and the kit's matching constants.

## Attempts

Every figure below is from the schematic. Fixed-seed figures come from `signoff sim signoff/shelq.toml quad --corner tt` (20 samples), and the converter terms come from the sensitivity run at nominal tt. Current is output_current_ma of the nominal run (four cml2cmos with their 200 fF loads).

| Attempt | Change to cml2cmos | Variance of one converter from MA1, MA2, M2P, M2N, M3N and M4P (deg squared) | Worst of 20 samples | Spread of samples | Current |
|---|---|---|---|---|---|
| Before | as drawn | 1.05 | 4.563 deg, sample 13 | 0.958 deg | 5.98 mA |
| 1, kept | MA1, MD1 20 um, MA2, MD2 8 um, M2P 8 um, M2N 3.2 um, M3P 18 um, M3N 7.2 um | 0.593 | 3.61 deg, sample 13 | 0.745 deg | 7.115 mA |
| 2 | as 1 with the caps unchanged and M2 at 16 um and 6.4 um | MA2 rose to 0.60 deg | not run | | 7.34 mA |
| 3 | as 1 with CA and CD at 14 by 14 um and C2 at 7 by 7 um | MA2 0.54 deg, no gain | not run | | 7.10 mA |
| 4 | as 1 with M2 at 12 um and 4.8 um, M3 at 27 um and 10.8 um, C2 7 by 7 um | 0.695 | not run | | 7.64 mA |
| 5 | as 1 with MA2, MD2, M2N and M3N at L = 0.18 um and the same W/L | 0.596 | not run | | 7.23 mA |
| 6 | as 1 with C2 at 7 by 7 um and the cml_div2 load resistors at L = 3.6 um (swing 0.49 to 0.64 V) | MA2 0.50 deg, clock pairs and latches worse | not run | | 7.09 mA |
| 7 | MA1, MD1 30 um, MA2, MD2 12 um, CA, CD 8 by 8 um, M2 10 um and 4 um, C2 6 by 6 um, M3 as 1 | 0.484 | 3.466 deg, sample 13 | 0.735 deg | 7.817 mA |

A larger second stage or a larger coupling cap loads the input inverter or the CML output, so the input inverter's term rises by about as much as the other term falls (attempts 2 to 4). A longer nfet lowers the kit's size factor, but its slower edge takes the gain back (attempt 5). A larger CML swing helps the input inverter only a little and makes the CML latch and clock pairs more sensitive (attempt 6). Attempt 7 bought 0.14 deg in sample 13 and no change in the mean of the samples (1.68 against 1.70 deg) for another 0.70 mA, so attempt 1 was kept.

The same deck and header were also run with 40 other seeds (101 to 140) at tt, outside signoff, to see the spread for another draw order.

| Seeds 101 to 140 | Mean | Spread | Worst | Samples over 3.2 deg |
|---|---|---|---|---|
| Before | 1.91 deg | 0.85 deg | 3.64 deg | 2 |
| Attempt 1 | 1.50 deg | 0.69 deg | 2.75 deg | 0 |

With attempt 1 the nominal spacing error is 0.235, 0.351 and 0.097 deg at tt, ss and ff, and the cml_div2 current and its load on vco_buf_div are unchanged. Note that 0.15 deg of the nominal figure at tt is the self-bias of the converters still settling at 10 ns, and the figure falls below 0.01 deg by 45 ns. The mismatch sensitivities do not change over that time.

## Open

The estimated gap sigma of 1.29 deg is still above the 1 deg budget, and the fixed-seed worst of 3.61 deg is above 3.2 deg. vco_buf_div and cml_div2 together give about 0.67 deg, mostly from the two input pairs and the clock pairs. Halving their variance needs about twice their gate area, which puts about 11 fF more on each side of the VCO tank or doubles the load on vco_buf_div, so it was not done here. The converter term falls only slowly with more area, as attempts 4 and 7 show.

The same 20 seeds at ss (the row is judged at tt) gave at most 4.006 deg (sample 13) with attempt 1, and at ff at most 1.89 deg.
