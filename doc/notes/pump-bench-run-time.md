# Pump sweep run time

## Seen

Bench pfd_cp at tt took 452.9 s of CPU on one thread (schematic, `signoff sim signoff/shelq.toml pfd_cp --corner tt`), and 20 to 22 minutes a corner inside the whole run. Each of its six pump sweeps (code 1 at 0.45, 0.85 and 1.25 V, codes 0, 2 and 3 at 0.85 V) ran two or three decks of nine reference cycles at a 2 ps ceiling, because a sweep started at zero lag or at the offset of the previous sweep, and the static offsets lie from -23 to +33 ps.

Two shorter sweeps did not work on the way:

- A 16 ps ceiling gave a charge that fell between two neighbouring lags near the static offset, so pump::zero_offset stopped the sweep as a wrong sign. At 8 ps the offset held within 0.1 ps of 2 ps, but the charge slope over 8 ps moved by up to 4 % between runs (code 2 at 0.85 V gave 313, 318, 322 and 326 uA at 2, 4, 6 and 8 ps).
- A first cut of the chord that locates the offset ran one cycle at each wide lag, and missed the offset by up to 3.8 ps (code 3 at 0.85 V).

## Cause

A cycle keeps part of the lag of the cycle before it. The charge of a cycle at +50 ps after one at -50 ps was 0.3 to 1.4 fC below that of a second cycle at +50 ps, about 3 % of the lag step times the charge slope. The warm-up cycles at zero lag did the same to the first measured cycle of a sweep centred away from zero (0.2 fC, about 1 ps, at 0.85 V and code 1).

## Fix

- The warm-up (now one cycle) runs at the first lag of the sweep.
- Without a guess, pump::slope first takes the zero of the chord from a run at the two wide lags about zero, with the upper lag run twice and read from its second cycle (pump::chord, at an 8 ps ceiling). That zero lies within 0.6 ps of the fitted offset at tt, so one sweep of three near lags and the two wide lags, at a 4 ps ceiling, settles every case.
- Bench pfd_cp and bench spur take the offsets that no slope is judged on from the chord alone (pump::offset). pfd_cp still judges the static error on the worst of the window and the four codes.

The order of the lags inside a sweep is the same as before (centre, below, above, then the wide lags), so the memory above biases the slope and the chord as it did before.

| Figure, tt | 2 ps, before | 4 ps and chord, after |
|---|---|---|
| static_error_ps | 32.6 | 32.5 |
| dead_zone_ratio | 1.005 | 1.004 |
| static offset at 0.45, 0.85, 1.25 V, code 1 (ps) | -22.99, 13.0, 27.49 | -23.16, 13.02, 27.39 |
| slope gain at 0.45, 0.85, 1.25 V, code 1 | 1.025, 0.983, 0.941 | 1.017, 0.983, 0.942 |
| icp_eff_ua at 0.85 V, code 1 | 256.1 | 256.1 |
| static offset at codes 0, 2, 3, 0.85 V (ps) | 32.6, -1.57, -14.26 | 32.5, -2.22, -14.94 |
| cpu_s | 452.9 | 72.9 |

pump::slope called alone at 0.85 V with codes 0, 2 and 3 gives 191.5, 319.3 and 365.6 uA and static offsets of 32.4, -1.6 and -14.2 ps, against 192.1, 313.2 and 363.9 uA and 32.6, -1.6 and -14.3 ps from the sweeps of the bench before. A call now takes 18 to 20 s of CPU at tt, against 70 to 120 s. At ss the bench gives static_error_ps = 52.6 and dead_zone_ratio = 0.996 in 103 s of CPU.

## Run

`signoff sim signoff/shelq.toml pfd_cp --corner tt` before and after, schematic. The ceilings and the one-cycle chord were tried with pump::slope called by hand on the same corner files at 0.85 V and codes 1 and 2.
