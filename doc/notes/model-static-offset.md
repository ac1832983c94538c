# Static offset of the model against the transistors

## Seen

At ss the relock runs of bench model settled 64 to 65 ps off, while the transistor settling run of bench loop settled 31.3 ps off and bench pfd_cp gave 52.3 ps as its worst static phase error. The relock row is judged at 50 ps, so it failed at ss on the offset alone.

## Which figure was wrong

The model's figure. Its pump was fitted from pump::slope at the operating point of 150 MHz (band 3, vctrl 1.015 V, pump code 0 at ss), and that run gives 63.9 ps. A 1 us model run from those parameters settles at 64.7 ps, so the model reproduces its fit, and the fit is what differs from the loop. The 52.3 ps of bench pfd_cp comes from the same kind of run at other points (0.45, 0.85 and 1.25 V at code 1, and the four codes at 0.85 V), so it does not describe the operating point either.

pump::slope holds vctrl with a source and drives both detector inputs from ideal 40 ps ramps through 50 Ohm. In the loop vctrl sits on the filter and the varactors, so it steps after every pump pulse and the ripple decays through R into C1 over about three reference periods (R C2 is 19 ns at ss). The pump's dummy line, held by its buffer on a large capacitor, follows only the mean of vctrl, so the steering switches and cascode nodes meet a different vctrl at each switch-over than with vctrl held. That path was not separated further by a run. fb_clk in the loop comes from the last feedback /2, whose rising edge is slower than the ideal ramp, and both inputs carry the clk_buf and /2 of their next stage, which moves the instant at which the detector sees each edge against its vdd/2 crossing.

The offset and charge per cycle of each step, at the ss operating point, schematic, every cycle of a run at one lag (scratch decks of the bench model's blocks, run one at a time):

| Deck | Static offset | Slope gain |
|---|---|---|
| pump::slope, vctrl held, ideal inputs (fit before) | 63.9 ps | 152 uA |
| vctrl held, one lag a run for eight cycles | 63.5 ps | 156 uA |
| vctrl on the filter, ideal inputs | 42.8 ps | 143 uA |
| as above with the varactor load (89 fF) | 44.6 ps | 141 uA |
| as above with fb_clk from the /2 and both inputs loaded by clk_buf and /2 | 29.0 ps | 142 uA |
| transistor settling run of bench loop (whole run, for comparison) | 31.3 ps | |

The lag history of pump::slope moves its offset by under 1 ps, so the held source and the input edges account for the whole difference, about 19 ps and 15 ps. Every figure uses one sign: feedback lag behind the reference, so a positive offset is a late feedback edge and a positive charge flows into vctrl. pump.tcl, fit.tcl and model.tcl agree on it.

## Fix

The model's pump is fitted from fit::pump_loaded at the operating vctrl and pump code of 150 MHz: the detector, pump, filter and the varactor load measured by top::varactor_load, with fb_clk from a tspc_div2 clocked by div4, and ref_clk and fb_clk each loaded by a clk_buf and a tspc_div2 as in the chip. The charge into the filter is taken through a 0 V source. One run holds one lag for twelve cycles and then a lag 20 ps later for twelve more, after two cycles of warm-up, and the last cycle of each block gives a point of the line (fit::block_line), which refuses a lag that moves within a block, a charge still moving by more than 5 % of the step at the end of a block, and a charge that falls as the feedback lags more. The ripple settles with R C2 (about three reference periods), so blocks of eight cycles left the slope gain 2.5 % low at ss and 5 % low at tt, and moved the offset by 0.3 to 0.9 ps. The slope gain of that line replaces the held slope in the loop figures. The model's pump is linear (pump_tau 0), because the run measures the slope near lock only and the detector's charge slope is flat over 50 ps either side of the offset (pfd_dead_zone 0.995 to 1.005).

With blocks of eight cycles at ss the run gave 29.3 ps at a 2 ps step, 29.3 ps at 5 ps and 29.2 ps at 10 ps, and a 1 us model run from the 5 ps fit settled at 29.7 ps. The bench runs blocks of twelve cycles at 10 ps, which give 29.0 ps and 141.9 uA at ss. Bench model prints the model's settled error over the last 20 cycles of the relock runs (model_static_error_ps) beside the fit's offset (pump_offset_ps, and static_offset_ps at each reference end).

The held figure of bench pfd_cp still judges the static_phase_error row and overstates the offset in the loop, so that row stays on the safe side.

## Results

The closing run of .ci/run on a clean clone prints the three offsets side by side in bench loop, which now fits its own model's pump with fit::pump_loaded at the preset, and the fit's offset and the model's settled error in bench model. The settling run takes its edges from a continuous phase (note on the settling run on a continuous phase), so its offset is no longer rounded to a 4.17 ps grid. Schematic blocks with the extracted ILFD core.

| Corner | Settling run (loop) | Model settled (loop) | Loaded fit (loop) | Pump bench, vctrl held (loop) | Loaded fit (model) | Model settled (model) |
|---|---|---|---|---|---|---|
| tt | 25.65 ps | 23.42 ps | 23.37 ps | 43.73 ps | 23.91 ps | 24.05 ps |
| ss | 29.80 ps | 28.62 ps | 28.80 ps | 62.59 ps | 28.95 ps | 28.79 ps |
| ff | 17.81 ps | 15.33 ps | 15.51 ps | 27.53 ps | 15.88 ps | 16.18 ps |

The model and the loaded fit lie within 2.5 ps of the transistor settling run at every corner, while the held pump bench reads 1.5 to 2.1 times the loop's offset. The relock row is met at every corner (1.26, 1.33 and 1.20 us at tt, ss and ff).

The loaded slope gain also sets the loop figures and the pump's share of the jitter estimate. It is 187.4 uA at tt and 141.9 uA at ss, against dc means of 196.8 and 157.2 uA. At tt the jitter estimate came to 1.491 ps and the bandwidth to 4.15 to 4.34 MHz. With blocks of eight cycles, which left the slope gain 5 % low at tt (178.6 uA), the estimate had been 1.553 ps.
