# Pump bench with the chip's detector inputs

## Seen

Bench pfd_cp drove both detector inputs from 40 ps ramps through 50 Ohm and measured the window (0.45, 0.85 and 1.25 V) only at pump code 1, and the other codes only at 0.85 V. The pump table gives code 0 to every band. The detector's inputs switch below vdd/2, so a slower reference edge adds to the offset measured at vdd/2, and the bench could not show it.

Four runs on the way to the present bench failed or read wrong:

1. With ref_clk from sky130_fd_sc_hd__buf_4 and fb_clk still from the 40 ps source, ss read 82.8 ps at code 0 and 1.25 V. The source edge on fb_clk is faster than the last /2 that drives it on the chip, so this figure sits about 15 ps above the chip's. At the three points that the closing run of e19c747 also measured at ss (code 1 at 0.85 and 1.25 V, code 0 at 0.85 V), two 40 ps ramps read 26.1, 39.2 and 52.6 ps, the buffered reference against a 40 ps feedback ramp 42.1, 55.3 and 68.9 ps, and the chip's two inputs 26.7, 39.8 and 53.1 ps. The reference edge at the detector is 96 ps from the buffer, so 56 ps more of reference edge added about 16 ps.
2. With fb_clk from the last /2, pump::slope stopped at ss because its slope window held fewer than three points. The feedback is placed from delays taken once at zero lag, and in the sweep the edges at the detector landed about 5.5 ps off their placed lags, outside the 5 ps window about the center.
3. At tt the detector's operating point had UP latched. With the 6 ns that the chip's inputs need ahead of the first reference edge, the pump sourced 196 uA for 6 ns into the held vctrl, and the charge per cycle was still moving by tens of fC three cycles later. The chord at code 0 and 1.25 V ran off past 280 ps and 0.45 V read 108.7 ps.
4. At crossing ss_passive_low the first slope run at 0.85 V stopped at 7.793 ns with a time step too small, at the corner of a div4 edge written to 1e-24 s. The same deck ran with a 3.9 ps step ceiling, and at the 4 ps ceiling with its div4 corners at whole femtoseconds.

## Cause

1. The feedback drive was not the chip's.
2. The detector's input load depends on which edge came first, so the delays measured at zero lag do not hold at every lag.
3. The deck started the detector enabled, which the chip never does, because it releases the detector with the dividers.
4. Not isolated inside ngspice, as with the earlier stop on seven-digit edge times (note on the time step too small on the pump sweep).

## Fix

With pump::inputs set to chip, ref_clk comes from sky130_fd_sc_hd__buf_4 beside the IP over 10 fF of wire, fb_clk from a tspc_div2 clocked by div4, and both inputs carry their clk_buf and /2 as in shelq_pll. The slope sweep is judged where it landed (pump::shift), the detector is enabled 1 ns ahead of the first reference edge, and the edge times of the chip's inputs are rounded to whole femtoseconds. The bench measures the window at every code. Bench loop, spur, cycles and the model's fit keep their own inputs.

## Run

`signoff sim signoff/shelq.toml pfd_cp --corner ss` for the first three attempts, at tt for the third, and `tclsh scripts/crossings.tcl ss_passive_low pfd_cp` for the fourth. The present bench (commit a5297e6) reads 53.7, 67.3 and 43.9 ps at worst at tt, ss and ff, each at code 0 and 1.25 V, and 87.5, 67.0, 71.4 and 84.5 ps at ss_cold, ff_hot, ff_passive_high and ss_passive_low (run F in doc/crossings.md).
