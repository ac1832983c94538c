# Logic bench reference /2 without a reset, and clk edges seen early through d_cosim

## Seen

The logic bench made the reference /2 with a d_fdiv that had no reset input, so the check of case refdiv_in_div_rst (clk edges counted while div_rst is asserted) held for any wiring of the /2. The architecture makes the reference /2 with one tspc_div2 reset by rst_n alone.

The first replacement was an XSPICE toggle flop on the reference falling edge, reset by rst_n, with the fitted release delay. In c1_at_0v at tt (model fitted at tt, 256-cycle windows) the bench then printed a lock-entry error of -6.31 ns. The event table of that deck showed div_rst and cp_en changing 1.0 ns after the /2's input edge, 0.53 ns after the clk edge itself, and the reference falling edge due at the same instant was missing from the detector's input.

## Cause

d_cosim hands an input change to Icarus at the time of its previous call, which can lie up to one time step (1 ns in this bench) before the change. The clk edge 466 ps after the reference edge reached the logic at the reference edge, and the host's two output changes at one Icarus time lost the reference edge. A three-line host with a toggle flop in front of it reproduced this: with a 10 ps step every clk edge was seen at its own time, and with the step bound at 1 ns the third edge was seen at 35.333 ns instead of 35.799 ns.

## Fix

The reference /2 is a toggle flop in the host (tests/cases/logic_host.sv) on the reference falling edge, reset by rst_n alone, and its output follows by the release delay of the fit's divider deck at the corner (466, 644 and 355 ps at tt, ss and ff). clk never crosses d_cosim, the logic's outputs change on the clk edge itself, and every host output, the reference among them, leaves 1 ns after its event, so the dividers are released exactly the fitted delay after the reference falling edge. Register reads in reset wait 5 ns instead of a clk edge, because the /2 stops in reset (reset_in_calibration otherwise never finished). The lock-entry errors now come from ngspice's own event table of the two entry flops (eprint), not from the host's log. c1_at_0v then locked 0.89 us after the pump was enabled with the feedback 0.69 ns late at entry, and its deck took 7 s instead of 55 s.

With the /2 reset by div_rst as well (scratch copy of the host, `if (!rst_n || div_rst)`), refdiv_in_div_rst missed at tt: div_rst is asserted from reset, so clk never started and the host never finished.

## Run

Model fitted at tt by fit::corner in this bench's own run. `tclsh benches/logic.tcl c1_at_0v` and `tclsh benches/logic.tcl refdiv_in_div_rst` on scratch copies of the repository whose bench reads that fit, with SIGNOFF_DIR and SIGNOFF_CORNER set, before and after the change; the three-line host as a scratch deck with ngspice in batch mode.
