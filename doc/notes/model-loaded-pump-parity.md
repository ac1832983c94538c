# Loaded pump run on the wrong half of the feedback /2

## Seen

The first loaded pump run at ss (fit::loaded_run, fb_clk from a tspc_div2 clocked by a div4 pulse train at twice the reference rate) measured every charge near -200 fC, and fb_clk rose 3.3 ns before each reference edge instead of 15 ps after it. A scratch run of the same deck, whose div_rst was released about 1 ns into the run, had put fb_clk on the right edges.

## Cause

The /2 output rises on the fall of the first div4 pulse after its reset, and then on every second fall. With div_rst released at 0.5 ns, the first pulse of the train was the earlier of the two in the first reference cycle, so fb_clk followed the wrong half of div4. In the scratch run the first pulse had begun before the release and did not count.

## Fix

The train leaves out the earlier pulse of the first cycle, so the first pulse after the release is always the one that places fb_clk at the driven lag, whatever the delay of the /2 at the corner. The run also fails when a measured lag lies more than four times the guessed /2 delay (200 ps) from the driven lag. The run at ss then measured lags of 15.1 and 35.1 ps against 15 and 35 ps driven.
