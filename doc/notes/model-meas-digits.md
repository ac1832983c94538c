# Model phase errors in 10 ps steps

The first behavioural loop run (0.2 us, first-cut dictionary) measured each reference and feedback edge with its own .meas line and took the difference in Tcl. Late in the run the phase errors moved in whole steps of about 10 ps.

The cause is the log, which prints a .meas result with six significant digits. At 1 us an edge time keeps only 10 ps.

Each cycle's error was then measured as one trig and targ difference, which keeps six digits of the error itself. The deck now writes the detector inputs with wrdata, and the edges come from the measurement library at full precision. The rerun of 1.5 us gave errors in steps of one time step (4.2 ps) or less, the bridge's own quantization.
