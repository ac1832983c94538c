# ILFD locking window from slip beats

The locking window of the ILFD at a code (`ilfd::window`) is placed from the beat of runs just outside each edge and confirmed by one locked run just inside it. Benches ilfd_lock and ilfd_core use it at the calibrated codes, and benches model and loop use it, with a coarser resolution, for the window of the behavioural divider.

## The divided clock outside the window

Each run drives the ILFD at a fixed input frequency fin at a 4 ps step and records the rising edges of the ilfd_buf output. The phase of every edge against a grid of period 4/fin is unwrapped in output cycles. Inside the window it settles within a few nanoseconds and then stays within a few thousandths of a cycle (the odd-even step of the divider load is 0.004 cycle at tt). Outside the window it stays nearly still for a while and then jumps by a quarter of an output cycle, which is one input cycle. Those jumps are the slips. They come at the beat fb = fin - 4 f_out, which is negative below the window and positive above it. The beat is read from the phase of pairs of edges (which cancels the odd-even step), as whole slips between the first and last passing of one phase level where the phase moves fast. Each level at which the phase moves at least half as fast as its fastest is tried, and the one passed most often is used, because a short run can end just before the fastest level comes round again. A run with fewer than two passings gives no beat.

Near an edge the phase follows a saddle-node law, and in Adler's form the beat at a distance d beyond the edge is

fb^2 = d (2 fL + d)

where fL is half the locking range, both in input hertz. One run a known distance outside an edge therefore places the edge, and the slip period 1/fb tells how long a run must last to show a slip at a given distance. At tt (fL about 170 MHz), a run 0.1 % of the input outside an edge slips every 25 ns.

## Finding the edges

| Step | Run | Length |
|---|---|---|
| 1 | one run 0.4 % beyond each expected edge; a run that locks is followed by one 2, 3.5, 5.5 and 8 times as far out | 10 ns settling plus 2.2 slip periods of Adler's law, 25 to 70 ns |
| 2 | the beats of both runs give the centre and half range in Adler's form, then each edge | none |
| 3 | an edge placed from more than 0.25 % out gets a second run 0.2 % beyond it, and the nearest two runs of a side fit the slope of the law (fb^2 = a d + d^2) instead of taking it as 2 fL | as step 1 |
| 4 | a confirming run one resolution inside each placed edge, locked when its phase stays within 0.1 output cycle | 12 ns settling plus three slip periods of a run one resolution outside |

An outside run that neither locks nor shows two whole slips lies within a slip or so of the edge, and the edge is placed at it. The edge figure is the input frequency of the confirming run that locked. A confirming run that slips adds its beat to that side and places the edge again. A run that neither locks nor shows two whole slips moves the next one a resolution further in. After four confirming runs the bench stops with an error. The expected edges of the first window come from a typed prior (4.5 % below and 3.3 % above four times the free-running frequency), a later code reuses the window found before it, and the window without C1 is expected about the centre of the window with C1 at the same code, over 55 % of its range.

The resolution is that of the bisection the function replaced, the span of 6 % halved once a step. Benches ilfd_lock and ilfd_core take 6 steps (0.094 % of the input) and judge over 68 to 90 ns. The model and loop benches take 3 steps (0.75 %) and skip step 3. A confirming run spans three slip periods at the resolution, so it shows a slip from any run more than about a ninth of the resolution beyond the edge.

Adler's slope is too low away from an edge. On the extracted core at tt, code 4, single runs 0.16, 0.34 and 0.55 % below the low edge placed it 0.05, 0.08 and 0.14 % too far out, against 4.6018 GHz from the nearest two runs. That is why step 3 places a far edge again and why the figure is the locked run and not the placement.

## Why the bisection was slow

The former search scanned for a locked centre and then bisected each edge five steps from 6 % either side, every step a 105 ns run (25 ns settling, 80 ns judged). A window took 11 to 15 runs, about 1.2 us of simulated time at 4 ps, and each run far from an edge gave one bit although its slips carried the distance to the edge. The 80 ns judge already spanned about three slip periods at that bisection's resolution of 0.19 %. The new search takes seven or eight runs of 31 to 102 ns at a code, about 0.4 us.

## Results

| Bench, corner | Code | Window, GHz | Placed, GHz | Bracket | Runs | f_low_ghz | f_high_ghz | Before: f_low, f_high | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| ilfd_lock, tt | 4 | 4.6061 to 4.9419 | 4.6018 and 4.9465 | 0.30 % | 9 | 4.6972 | 4.9183 | 4.7069, 4.9248 | 365 |
| ilfd_lock, ss | 2 | 4.7028 to 4.9422 | 4.6984 and 4.9469 | 0.20 % | 9 | 4.7752 | 4.8975 | 4.7803, 4.8979 | 418 |
| ilfd_lock, ff | 5 | 4.6068 to 5.0107 | 4.6025 and 5.0154 | 0.28 % | 12 | 4.6337 | 4.9187 | 4.6428, 4.9248 | 427 |
| ilfd_core, tt | 4 | 4.6038 to 4.9489 | 4.5994 and 4.9536 | 0.32 % | 7 | 4.6933 | 4.9238 | 4.6978, 4.9248 | 259 |
| ilfd_core, ss | 2 | 4.6964 to 4.9561 | 4.6920 and 4.9608 | 0.21 % | 7 | 4.7669 | 4.9095 | 4.7711, 4.9158 | 310 |
| ilfd_core, ff | 5 | 4.6001 to 5.0225 | 4.5958 and 5.0272 | 0.28 % | 8 | 4.6257 | 4.9288 | 4.6336, 4.9337 | 238 |

The window is the pair of confirmed edges at the calibrated code, and the bracket is the widest gap between a confirmed edge and the nearest run that slipped beyond it. Each confirming run was judged over 69 to 90 ns, three slip periods of 23 to 30 ns at the resolution of 0.094 %.

Before this change bench ilfd_lock took 31 to 53 CPU-minutes a corner and ilfd_core about 29.

The confirmed edges agree with the former bisection within its resolution. On code 4 at tt, the bisection of the same extraction bracketed the low edge between 4.5946 GHz (slipping) and 4.6036 GHz (locked) and the high edge between 4.9451 (locked) and 4.9541 GHz (slipping). At ff the former raw window at code 5 in ilfd_lock was 4.612 to 5.013 GHz.

The shifted figures moved further than the edges, because the calibration now reads the free-running frequency higher (note on the ILFD calibration read at 20 ps). A higher reading raises the code's offset and lowers both shifted edges. At tt the offset of code 4 at 147.5 MHz rose from -0.79 to -0.73 %, and the 152.5 MHz end now chooses code 4 instead of code 3, whose low edge had set f_low_ghz at 4.7069 GHz. That change of code is the one difference from the former figures clearly larger than the former resolution (f_low_ghz 0.21 % lower at tt in ilfd_lock). At ff f_low_ghz of ilfd_lock is 0.20 % lower, of which 0.11 % is the raw low edge (4.6068 against 4.612 GHz, which the former bisection could place up to 0.19 % inside the edge) and 0.08 % the higher calibration offset. Every other figure moved down by 0.17 % or less.

## Run

`signoff sim signoff/shelq.toml ilfd_lock --corner C` and `signoff sim signoff/ilfd.toml ilfd_core --corner C` on the extracted core, on a machine loaded with about eight other simulations, which raises the CPU time of each run. The former figures are those of the last whole run before this change.
