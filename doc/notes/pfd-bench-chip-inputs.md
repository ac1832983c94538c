# Pump bench with the chip's detector inputs

## Seen

Bench pfd_cp drove both detector inputs from 40 ps ramps through 50 Ohm and measured the window (0.45, 0.85 and 1.25 V) only at pump code 1, and the other codes only at 0.85 V. The pump table gives code 0 to every band. The detector's inputs switch below vdd/2, so a slower reference edge adds to the offset measured at vdd/2, and the bench could not show it.

Three runs on the way to the present bench failed or read wrong:

1. With ref_clk from sky130_fd_sc_hd__buf_4 and fb_clk still from the 40 ps source, ss read 82.8 ps at code 0 and 1.25 V. The source edge on fb_clk is faster than the last /2 that drives it on the chip, so this figure sits about 15 ps above the chip's.
2. With fb_clk from the last /2, pump::slope stopped at ss because its slope window held fewer than three points. The feedback is placed from delays taken once at zero lag, and in the sweep the edges at the detector landed about 5.5 ps off their placed lags, outside the 5 ps window about the center.
3. At tt the detector's operating point had UP latched. With the 6 ns that the chip's inputs need ahead of the first reference edge, the pump sourced 196 uA for 6 ns into the held vctrl, and the charge per cycle was still moving by tens of fC three cycles later. The chord at code 0 and 1.25 V ran off past 280 ps and 0.45 V read 108.7 ps.

## Cause

1. The feedback drive was not the chip's.
2. The detector's input load depends on which edge came first, so the delays measured at zero lag do not hold at every lag.
3. The deck started the detector enabled, which the chip never does, because it releases the detector with the dividers.

## Fix

With pump::inputs set to chip, ref_clk comes from sky130_fd_sc_hd__buf_4 beside the IP over 10 fF of wire, fb_clk from a tspc_div2 clocked by div4, and both inputs carry their clk_buf and /2 as in shelq_pll. The slope sweep is judged where it landed (pump::shift), and the detector is enabled 1 ns ahead of the first reference edge. The bench measures the window at every code. Bench loop, spur, cycles and the model's fit keep their own inputs.

## Run

`signoff sim signoff/shelq.toml pfd_cp --corner ss` for each attempt, and at tt for the third. The present bench at tt, ss and ff reads 53.7, 67.3 and 43.9 ps at worst, each at code 0 and 1.25 V.
