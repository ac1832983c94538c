# Relock run placed the release a whole period early

## Seen

In the relock run of bench model at tt and ss the first feedback edge reached the detector 3.5 to 4.3 ns ahead of the first compared reference edge. The DN pulse that followed pulled vctrl down by about 0.85 V across C2, the VCO fell below the ILFD's locking window and the loop ran away.

## Cause

The bench placed the first compared reference edge one reference period after the divider release, as if the logic's clk rose on a reference rising edge. On chip clk is the reference /2 (a TSPC stage), whose output rises on the reference falling edge. The logic's flop therefore releases div_rst about half a period ahead of the next reference rising edge, and that edge is the first one compared. The feedback /8 itself was right. Its first fb_clk edge still follows the third ILFD edge after the release.

## Fix

The divider deck of the fit now releases div_rst from a kit flop (sky130_fd_sc_hd__dfstp_1 behind a clkbuf_2) clocked by the reference /2, and returns the delay from the reference falling edge to the release with the count and the divider delay. The relock run places the first compared reference edge half a period after that falling edge. No circuit was changed, and the model's dividers, top::first_feedback and top::reference_delay still match the transistor divider.

## Run

A transistor deck with the ILFD free-running at code 4, the reference /2, the flop, the feedback /8, the count /2 and the detector, at tt, put the release 474 ps after the reference falling edge (129 ps to clk and 345 ps through the flop). With two ILFD phases at release, the first fb_clk edge came 179 ps after and 271 ps before the first compared reference edge, and the detector's first UP and DN pulses lasted under 0.6 ns. The scratch deck was run with tclsh on the cell netlists of the tt corner, and the fit's own divider deck then gave 466 ps, three ILFD edges and 683 ps of divider delay. The whole run of bench model at ss (`signoff sim signoff/shelq.toml model --corner ss`) then gave a release delay of 644 ps and a relock 1.936 us after wake.
