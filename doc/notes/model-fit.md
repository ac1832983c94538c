# Model fitted at each corner

Bench model fits the behavioural loop to block simulations made in the same run at the corner, then evaluates the loop bandwidth, phase margin, relock time and jitter of the fitted model. Nothing is carried between benches or corners. scripts/lib/fit.tcl (package shelq::fit) holds the fitting code, and scripts/lib/model.tcl the model deck and the loop figures.

## Fitted quantities

| Quantity | How it is measured | Used as |
|---|---|---|
| ILFD code | ilfd::calibrate at 150 MHz, with the logic's 1.2 % acceptance | code of every VCO and divider deck |
| ILFD free-running frequencies | ilfd::free_frequency for the eight codes | ilfd_code_hz |
| ILFD locking window | ilfd::window at the calibrated code, three bisection steps a side | Adler range of the Verilog-A ILFD: ffree is the window centre over 4, flock its half width over 4 |
| VCO bank | every band swept over 0.65, 0.85 and 1.05 V in one run, loaded by cml_div2 and the ILFD at its code | band frequencies, Kvco and Kvco2 at 0.85 V |
| tuning curve | the chosen band at 0.45 to 1.25 V in 0.2 V steps, least-squares quadratic about 0.85 V | f0, kvco and kvco2 of the Verilog-A VCO |
| band | the band nearest 32 fref at 0.85 V, band_fail if the bank does not bracket it (top::band_choice) | operating point at each reference end |
| pump gain | pump::slope at the 150 MHz operating point and its pump code | slope gain, wide slope and static offset |
| pump gain at other codes and vctrl | the measured slope gain scaled by the dc currents of pump::dc | icp_code_a, and each reference end |
| filter | admittance at vctrl of lpf, cp at its code and the VCO at its band: total capacitance at 10 kHz, R and C1 against C2 at 3 MHz | r, c1, c2 |
| detector | pump::detector | reset overlap and clock-to-output delay of the XSPICE detector |
| divider delay | ILFD free-running at its code, ilfd_clk rising edge to fb_clk rising edge through the three TSPCs, fb_clk loaded by the detector and the buffered count /2 | delay of the d_fdiv /8 |
| preset level | .op of bias and lpf with the preset on and the TG closed | vpreset_v |
| wake delay, droop | top::wake at the 150 MHz operating point | relock run |

The pump code at each band is the one that the logic reads from PUMP_TABLE_DEFAULT in rtl/shelq_pump_table.svh. Every VCO deck loads the tank as top::vco_frequency does, so the bank seen here is the one that the band search sees.

## Pump in the model

Near lock the detector and pump can deliver a charge slope that differs from their dc current (see the design review of the first loop). pump::slope gives that slope gain from offsets within 5.5 ps of the static offset, and a wide slope from two offsets 50 ps either side.

The model's pump gives each switch its dc current plus an excess that decays with pump_tau after each turn-on, so a pulse of width w carries I (w + a pump_tau (1 - e^(-w/pump_tau))). fit::pump_params sets a so that the slope at the static offset is the slope gain, and sets the UP and DN currents, whose mean is the dc current, so that the model settles at the measured static offset with the measured reset overlap. fit::pump_tau bisects pump_tau until the model's slope between the two wide offsets equals the wide slope. When the wide slope does not lie between the dc current and the slope gain, no decaying excess fits, pump_tau is zero, and the slope gain holds at every offset.

With the first-cut pump (tt, code 1, 0.85 V, slope gain 349 uA, wide slope 326 uA, dc current 260 uA) pump_tau came out at 55 ps, and the model's charge per cycle matched pump::slope within 0.15 fC at every offset from -40 to +40 ps. At a 1 ns offset that model gives 262 fC, where a pump at the slope gain would give 349 fC.

## Loop figures

Bandwidth and phase margin come from model::loop_figures at the band, vctrl and pump code that the logic sets at each end of the reference range (147.5 and 152.5 MHz). The VCO gain is the slope of the fitted curve at the operating vctrl, and the pump gain is the slope gain. Both ends are printed, so each row is judged on its worse end.

## Relock

The relock run starts from the settled lock at 150 MHz after 1 ms of standby. C1 and vctrl start at the locked vctrl plus droop_v from top::wake. The logic holds the TG open for its wake count (wake_cycles, read from the reset value in rtl/shelq_ctrl.sv) and one more clk cycle, its registered outputs add a cycle, and the dividers are released on the following clk edge. That wait is counted after the analog wake delay, which is pessimistic by up to the wake delay. The first compared reference edge is one period after the release. The ILFD phase at release is free, so the first feedback edge lands anywhere in one ILFD period, and the runs at both ends of that span give the initial errors of (phase - 0.75) ILFD periods plus the divider delay. The relock time is the time from wake to the reference edge after which every phase error stays within 50 ps, taken as the worse of the two runs. A run that has not held within 50 ps for 30 cycles at its end gives no relock time, so the relock row fails as unmeasured while the other rows stand.

## Results

The figures below come from the fitted model at tt. They were made by benches/model.tcl run by hand on the schematic leaves, with the wake delay held at 150 ns because top::wake rejected its own record (see the note on the wake record), so no signed-off run stands behind them yet. That run's fitted values were kept as a committed fit file until the logic bench began to fit its own model in each run; the file has since been removed.

| Figure | 147.5 MHz | 152.5 MHz |
|---|---|---|
| band, pump code | 9, 0 | 5, 0 |
| vctrl | 0.825 V | 0.728 V |
| Kvco on the curve | 166.6 MHz/V | 180.9 MHz/V |
| pump slope gain, dc up and down | 194.7 uA, 196.7 and 196.8 uA | 194.7 uA, 196.7 and 196.8 uA |
| static offset | 22.2 ps | 22.2 ps |
| R, C1, C2 | 17.26 kOhm, 12.02 pF, 0.906 pF | 17.22 kOhm, 12.02 pF, 0.925 pF |
| bandwidth at codes 0, 1, 2, 3 | 4.32, 5.76, 7.13, 8.39 MHz | 4.68, 6.21, 7.65, 8.95 MHz |
| crossover | 2.62 MHz | 2.81 MHz |
| closed-loop bandwidth | 4.32 MHz | 4.68 MHz |
| phase margin | 57.0 deg | 56.7 deg |

| Fitted value at tt | Figure |
|---|---|
| bank at 0.85 V | 5.142 GHz (band 0) to 4.493 GHz (band 15), Kvco 185 to 173 MHz/V |
| ILFD code, offset from target | 4, -0.14 % |
| ILFD window at code 4 | 4.645 to 4.971 GHz, Adler half range 40.7 MHz at 1.2 GHz |
| pump gains at codes 0 to 3 | 194.7, 257.9, 320.1, 381.2 uA |
| reset overlap, detector delay | 350 ps, 272 ps |
| /8 delay, first feedback edge after release | 683 ps, third ILFD edge |
| preset level | 0.850 V |
| droop over 1 ms | +4.6 mV |
| jitter, 10 kHz to 40 MHz | 1.47 ps (estimate from device noise and sensitivities, noise::budget) |
| relock | none within 2.5 us of the release (see the relock attempts note) |
| time of the bench, one thread | 22 minutes, plus about 13 minutes for the wake transient of top::wake, which the run by hand left out |

At ss the same run by hand (wake delay held at the 150 ns of tt) selected bands 4 and 1 at code 0 with Kvco 167.6 and 154.6 MHz/V and a slope gain of 154.6 uA, and gave a bandwidth of 4.11 and 3.78 MHz and a phase margin of 58.3 and 59.1 deg at 147.5 and 152.5 MHz. The ILFD took code 2 (-0.33 %) with a window of 4.745 to 4.961 GHz, the reset overlap was 454 ps, the /8 delay 760 ps and the droop over 1 ms +163 mV. The loop did not relock within 2.5 us of the release. The bench was not run at ff.
