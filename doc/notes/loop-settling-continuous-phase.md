# Settling run on a continuous phase

## Design

The settling run of bench loop keeps the bias, detector, pump, filter, both clock buffers, the reference /2, the count /2 and the last feedback TSPC as transistors, with the varactor load of the drawn VCO on vctrl. The VCO, the ILFD /4 and the first two TSPC stages are one Verilog-A block, vco_feedback (model/vco_feedback.va), which drives div4.

| Port | Direction | Use |
|---|---|---|
| vctrl | in | frequency from the fitted curve of the preset band |
| en | in | vco_en, the phase stops while it is low |
| rst | in | div_rst, the phase is held and div4 low until it is released |
| out | out | div4, about 300 MHz |

The block integrates f(vctrl) - 4.8 GHz as an excess phase in VCO cycles, and the time held in reset in ns, so both states stay small. The divided phase is (4.8 GHz (t - held - delay) + excess) / 16, and div4 is a tanh of its sine with the slope of a 50 ps ramp at mid-supply, rising a quarter cycle after the release. The delay is the fitted /8 delay and shifts the nominal phase only. The ILFD is taken as locked, so it divides by exactly 4 and no window is fitted. The block uses no event function, bridge or XSPICE part, and the deck holds no 4.8 GHz node.

ngspice chooses the step under a 50 ps ceiling with its truncation test at trtol 0.3 (note on the 20 ps steps). The edges of ref_clk and fb_clk are the crossings of mid-supply, refined on the cubic through the two samples either side (measure::edges). The run lasts 250 reference cycles after the reference starts.

The error is settled at a cycle when the least-squares slope of the 80 errors up to it is under 0.1 ps a cycle, and the bench fails unless that holds over at least its last ten cycles. One step of h anywhere in the span moves the slope by at most 1.5 h / 80, so a single step of up to 5 ps cannot trip the test.

## What it replaced

The old run used the model's Verilog-A VCO at 4.8 GHz, the Verilog-A ILFD with its fitted window, an adc_bridge and an XSPICE /4 with a dac_bridge, on a fixed 4.17 ps step. Every feedback edge sat on that grid. lock_pp_ps (0.0001, 4.18, 4.17 ps at tt, ss, ff) measured the grid, and one grid crossing in the last 30 cycles tripped the old 0.1 ps a cycle test over 30 cycles, so whether a run settled was chance. The run cost about 31 CPU minutes a corner, and the ILFD window took seven more lock transients (about 21 minutes) before it.

## Results

Bench loop run alone with `signoff sim` (schematic blocks, settling run as above, model from the same fits), on a machine loaded by about seven other ngspice runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_cycle (of 250) | 175 | 214 | 148 |
| lock_pp_ps | 0.158 | 0.299 | 0.185 |
| drift_ps_cycle | 0.0004 | 0.031 | 0.001 |
| even_odd_ps | 0.041 | -0.086 | 0.027 |
| static_error_ps | 25.64 | 29.77 | 17.79 |
| model_static_error_ps | 44.12 | 62.72 | 27.55 |
| pump_offset_ps | 44.09 | 62.99 | 27.72 |
| step_mismatch_pct | 5.99 | 7.64 | 6.71 |
| active_power_mw | 30.49 | 27.90 | 34.25 |
| settling_points | 88823 | 82933 | 93432 |
| settling_cpu_s | 288 | 268 | 326 |
| cpu_s | 653 | 626 | 737 |

The settling run costs 3 to 3.5 ms a point on that machine. The rest of the bench (calibration, band choice and curve, varactor load, divider delay, pump slope, detector, filter, model run, and the power run with its probe) takes 358 to 411 s.

After the 1 ns step vctrl rises from the preset by 0.33 to 0.39 V within 60 ns, the error undershoots to about -165 ps near cycle 30 and then returns to its static offset along a slow tail (a time constant of about 16 cycles at tt and 30 at ss), the tail that sets the settling cycle. The settled vctrl dips by about 19 mV at each pump pulse at tt and returns within the cycle. The settled error repeats to within the 0.16 to 0.30 ps left by the step control (lock_pp_ps), and shows no alternation between even and odd cycles.

The loop settles at 0.47 to 0.64 of the static offset that the pump bench gives at the settled vctrl, and the model, whose pump is fitted to that bench, settles at the pump bench's offset. The three figures are printed side by side at every corner.

Active power over two reference cycles differs from the old three-cycle figure by under 0.001 % (30.4940 against 30.4942 mW at tt, from one run).
