# ilfd_lock too slow with neighbours

## Seen

The first complete calibration of bench ilfd_lock at tt took about 11 s a code, but each 100 ns lock transient at 4 ps steps took 62 s of CPU. Bisection at five codes (the codes chosen at 147.5, 150 and 152.5 MHz and their neighbours) with five steps an edge needed 55 transients, about an hour a corner against a limit of 25 minutes. The same run also stopped once because the decks did not call rusage, so the log had no analysis time.

## Cause

The lock decks carry the bias leaf, vco_buf_inj, the ILFD, ilfd_buf and tspc_div2. The 4.8 GHz injection holds the step at 4 ps, so a 100 ns run is 25,000 steps of the whole chain.

## Fix

Lock transients are 60 ns (30 ns to settle, 30 ns or 36 output cycles judged), bisection runs four steps an edge from 3 % either side of four times the free-running frequency, and only the chosen codes are bisected. At tt the chosen codes were 2, 3 and 4, which are also each other's neighbours, so codes 1 and 5 are the neighbours left out. Every deck ends with rusage.

The bench now runs 36 decks a corner (8 free runs, one operating point, 27 lock transients of 33 to 40 s each). At tt it took 1073 s of CPU, which is still above the 8 minutes planned for it and leaves little room under the 25-minute limit at ss. Fewer bisection steps would cost resolution, which is 0.19 % of the input frequency now.

The bench was later changed to calibrate against its own target count for 1.2 GHz (1041 at 147.5 MHz, 1007 at 152.5 MHz), so one code is chosen at both reference ends and its two neighbours are bisected as well. To keep a corner near 13 minutes, lock transients are 44 ns (20 ns to settle, 24 ns or about 29 output cycles judged), the chosen code runs five bisection steps and each neighbour three, all from 8 % either side of four times the free-running frequency. The resolution is 0.25 % of the input at the chosen code and 1 % at the neighbours. At tt with the 60 nH tank the bench ran 8 free runs, one operating point and 25 lock transients in 747.5 s of CPU (13 min 6 s wall).
