# Crossings of the specification's ranges

The signed-off corners pair the slow devices with the hot end, high resistors and low supply, and the fast devices with the cold end, low resistors and high supply. The specification (section on the corners) also asks for each block's shortest bench to be run once, outside CI, at the crossings that its ranges allow, before the corners count as closed. Four crossings are run.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and capacitors | coil_q |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | 10 |
| ff_hot | ff | 1.71 | 125 | low | 12 |
| ff_passive_high | ff | 1.89 | -40 | high | 12 |
| ss_passive_low | ss | 1.71 | 125 | low | 10 |

The kit moves resistors and capacitors together, so both are high or both are low at every crossing.

## Configurations and commands

crossings/shelq.toml and crossings/ilfd.toml include the project's own configuration or locked table and crossings/corners.toml, which adds the four corners. Every locked row therefore applies unchanged at the crossings, and CI, which runs only the configurations in signoff/, never runs them. Corners can be added to an included table this way, but none of its own can be changed (`signoff validate` refuses a second tt with another process), and an included bench cannot be redefined either (`signoff sim` refuses a second bench of the same name, although `signoff validate` passes it). crossings/ilfd.toml therefore names the library and bench ilfd_core itself and includes only the locked table signoff/ilfd.limits.toml.

Bench ilfd_core and the hand bench inj_drive type their drive and chosen bands for tt, ss and ff only. At a crossing they run through two short wrappers in crossings/: bench crossing_drive runs scripts/inj_drive.tcl with the bands that vco_bank chose at the same crossing (band_4p72 and band_4p88, passed as CROSSING_BANDS), and bench ilfd_core runs benches/ilfd_core.tcl with the drive that crossing_drive measured (swing_min_v, common_v, rest_v and r_out_ohm, passed as CROSSING_DRIVE). Either wrapper stops when its input is missing or malformed.

| Command | What it does |
|---|---|
| `make crossings` | every bench below at the four crossings, two ngspice runs at a time |
| `make crossings_ss_cold` (and the other three names) | the same at one crossing |
| `tclsh scripts/crossings.tcl [CROSSING ...] [BENCH ...]` | a choice of crossings and benches, with the runs each one needs first |

Each run is a single-threaded `signoff sim CONFIG BENCH --corner CROSSING -j 1 --out build/crossings/CROSSING/BENCH` (quad with `--samples 0`), and its printout is kept in build/crossings/CROSSING/BENCH.log. The script prints every figure and row verdict at the end and exits non-zero when a run printed no figures. A missed row is a result and not a failure of the script. One whole pass takes about 55 minutes of wall time and about 100 CPU-minutes.

## Benches for each block

| Block | Bench | Reason |
|---|---|---|
| bias | lpf, standby | lpf is the shortest bench that holds the bias leaf and prints one of its outputs (the preset, vpreset_v), and standby runs it reduced to its core against standby_power. Every other bench draws its currents from the bias leaf. |
| pfd | pfd_cp | the shortest bench with the detector's rows (static_phase_error, pfd_dead_zone) |
| cp | pfd_cp | the same rows judge the pump, and bench cp has no row |
| lpf | lpf | lpf_tg_resistance, a second of ngspice |
| vco | vco_bank | the VCO band rows, about a minute |
| vco_buf_div | quad | it drives cml_div2, whose quadrature error quad_corners judges, in under two minutes |
| vco_buf_inj | ilfd_lock, crossing_drive | ilfd_lock judges the ILFD driven by the real buffer, and crossing_drive measures its delivered swing and output resistance |
| ilfd | ilfd_core, ilfd_lock | ilfd_core judges the extracted core alone, ilfd_lock with the VCO and buffer in front of it |
| ilfd_buf | cycles | the one bench that counts ILFD cycles through ilfd_buf and the /8 against lock_cycles_count (ilfd_lock only counts the free-running codes through it) |
| tspc_div2 | cycles | the same count, through all three feedback stages and the count /2 |
| cml_div2 | quad | quad_corners |
| cml2cmos | quad | quad_corners, each output loaded with 200 fF |
| clk_buf | cycles | it isolates the reference /2 and the count /2 from the detector inputs, which only the whole deck holds with a row at every corner |

Bench cycles is also the shortest whole-deck bench, so at each crossing it checks that the loop corrects a leading and a lagging error with every block on transistors.

## Results

Every figure comes from the schematic netlists except the ILFD core, which is the extraction of its drawn layout in every bench that holds it (ilfd_core, ilfd_lock, cycles, crossing_drive, standby and, as the buffer's load, vco_bank and quad). The rows are the locked rows of the specification's table. Run A is the first pass at every crossing, and run B the benches that hold the filter again after the change to its TG (listed under Runs). The benches of run A hold no filter, so their figures stand for the design as it is now, with one exception. After the change to the quadrature path (CML tails and latch pairs, converter stages) bench quad was run again (run E), while the benches that hold cml_div2 or the converters only as loads (vco_bank, ilfd_lock, cycles and standby) were not run again. Bench pfd_cp was run again (run F) once it drove the detector with the chip's inputs and measured the window at every pump code. Its worst points there are code 0 at 1.25 V at ss_cold and ff_passive_high, code 3 at 0.45 V at ff_hot and ss_passive_low.

| Bench | Row | Limit | ss_cold | ff_hot | ff_passive_high | ss_passive_low | Run |
|---|---|---|---|---|---|---|---|
| ilfd_lock | ilfd_lock_low | at most 4.70 GHz | 4.7828, missed | 4.6892, met | 4.7714, missed | 4.7422, missed | A |
| ilfd_lock | ilfd_lock_high | at least 4.90 GHz | 4.8659, missed | 4.9849, met | 4.8765, missed | 4.9406, met | A |
| ilfd_core | ilfd_core_low | at most 4.70 GHz | 4.7796, missed | 4.7013, missed | 4.768, missed | 4.7538, missed | A |
| ilfd_core | ilfd_core_high | at least 4.90 GHz | 4.8667, missed | 4.9778, met | 4.875, missed | 4.9287, met | A |
| cycles | lock_cycles_count | at most 0 | not measured | 0, met | 0, met | 0, met | B |
| cycles | lock_cycles_sign | at least 1 | not measured | 1, met | 1, met | 1, met | B |
| cycles | model_agreement_cycles | at most 20 % | not measured | 11.7, met | 15.35, met | 12.39, met | B |
| vco_bank | vco_band_low | at most 4.72 GHz | 4.093, met | 4.607, met | 4.115, met | 4.576, met | A |
| vco_bank | vco_band_high | at least 4.88 GHz | 5.037, met | 5.484, met | 5.077, met | 5.479, met | A |
| vco_bank | vco_band_overlap | at least 30 % | 61.6, met | 40.11, met | 53.88, met | 56.33, met | A |
| pfd_cp | static_phase_error | at most 100 ps | 87.54, met | 66.99, met | 71.37, met | 84.53, met | F |
| pfd_cp | pfd_dead_zone | at least 0.5 | 0.9999, met | 0.9996, met | 0.9975, met | 1.000, met | F |
| quad | quad_corners | at most 4 deg | 0.02035, met | 0.009177, met | 0.005257, met | 0.007998, met | E |
| standby | standby_power | at most 0.2 mW | 0.04773, met | 0.123, met | 0.05565, met | 0.09407, met | B |
| lpf | lpf_tg_resistance | at most 850 Ohm | 739.1, met | 303.7, met | 226.4, met | 470.8, met | B |

At ss_cold bench cycles stopped in its lagging start with 11 reference and 8 feedback edges in ten reference cycles, in both runs, so its three rows have no figure there (see Open misses). Bench crossing_drive has no row. It delivered a smallest swing of 0.331, 0.582, 0.312 and 0.510 V at ss_cold, ff_hot, ff_passive_high and ss_passive_low, behind 758, 578, 758 and 614 Ohm.

## Changes made for the crossings

### Filter TG

At ss_cold the filter TG read 887.3 Ohm at vctrl 0.95 V against the 850 Ohm of lpf_tg_resistance, because the lvt thresholds rise at -40 C and the TG had been sized at the hot end of the slow corner. MNTG was widened from 10 to 12 um and MPTG from 20 to 24 um (note on the filter switch resistance at ss and -40 C). Its off-state leakage at 125 C rises from 44.6 to 67.7 pA. Bench model at ss (run C) reads a C1 droop of -4.945 mV over 1 ms of standby against -3.2 mV before, and relock stays met at 1.367 us against 1.33 us before and its 2 us row.

| Corner | lpf_tg_resistance before (Ohm) | After (Ohm) | Run after |
|---|---|---|---|
| ss_cold | 887.3, missed (run A) | 739.1, met | B |
| ff_hot | 363.9 (run A) | 303.7 | B |
| ff_passive_high | 271.4 (run A) | 226.4 | B |
| ss_passive_low | 564.9 (run A) | 470.8 | B |
| tt | 409 (whole sign-off run in the README) | 340.8 | C |
| ss | 564 (same) | 470.3 | C |
| ff | 272 (same) | 226.7 | C |

The whole deck holds the filter, so bench cycles was run again at tt, ss and ff with the wider TG (run C).

| Corner | lock_cycles_count | lock_cycles_sign | model_agreement_cycles (%) | Before, in the README |
|---|---|---|---|---|
| tt | 0, met | 1, met | 11.93, met | 12.46 |
| ss | 0, met | 1, met | 12.69, met | 13.75 |
| ff | 0, met | 1, met | 10.78, met | 10.80 |

### ilfd_buf pull-down, tried and taken back out

At ss_cold the first feedback /2 skipped edges in the lagging start of bench cycles, because ilfd_clk swung only from 0.33 to 1.74 V with a slow falling edge. Widening the NOR pull-down M11 of ilfd_buf and its dummy M17 from 1 to 1.25 um centred the swing, and bench cycles then met lock_cycles_count and lock_cycles_sign at ss_cold and every row at ss and ff. At tt, however, the whole-deck start of bench cycles came up with the detector's DN set from its operating point and the bench stopped, so the change was taken back out. It can go in once the whole-deck start fixes the detector's initial state (note on the first feedback /2 skipping edges at ss and -40 C).

## Open misses

| Crossing | Rows | Figures | Cause | Note |
|---|---|---|---|---|
| ss_cold, ff_passive_high | ilfd_lock_low, ilfd_lock_high, ilfd_core_low, ilfd_core_high | window 4.16 to 4.65 % wide, edges in the table above | the bias current falls to about 60 % of its tt value at -40 C with high resistors, and the VCO swing and injection drive fall with it (delivered drive 0.31 to 0.33 V against 0.49 to 0.54 V at the signed-off corners) | ILFD window lost at -40 C with high resistors |
| ss_passive_low | ilfd_lock_low, ilfd_core_low | 4.7422 and 4.7538 GHz | the window narrows at 125 C as at ss, where both rows are pending | ILFD low edge at the hot crossings |
| ff_hot | ilfd_core_low | 4.7013 GHz, 1.3 MHz over | code 5 runs 0.61 % slow, so the shift to the worst accepted offset raises the low edge by 1.8 %, and the miss is less than the 0.094 % step of the edge search | ILFD low edge at the hot crossings |
| ss_cold | lock_cycles_count, lock_cycles_sign, model_agreement_cycles | not measured, the lagging start counted 8 feedback edges in ten reference cycles | the first feedback /2 skips edges behind ilfd_buf's shallow output swing | first feedback /2 skipping edges at ss and -40 C |

Every miss above is a case for the pending list. No row was loosened and no block was made weaker.

One figure without a row moved at a crossing: the duty error of the quadrature outputs (quad, duty_error_pct) is 9.05 % at ss_cold against 0.40 to 3.93 % at the other three (run E).

## Runs

| Run | Command | Commit | Started (UTC) | Benches |
|---|---|---|---|---|
| A | `make crossings` | ac5a530 | 2026-12-22 01:08 | all nine at the four crossings, 36 runs in 53 minutes of wall time and 103 minutes of single-threaded run time |
| B | `tclsh scripts/crossings.tcl cycles pfd_cp standby lpf` | 5ef2bf2 | 2026-12-22 02:25 | the four benches that hold the filter, at the four crossings, 23 minutes |
| C | `signoff sim signoff/shelq.toml cycles --corner C -j 1 --out build/crossings/final/cycles_C`, the same for lpf, C = tt, ss, ff, and bench model at ss | 5ef2bf2 (model at e9efe76, the same circuits) | 2026-12-22 02:48 (model 02:59) | the filter change at the signed-off corners |
| D | `signoff sim crossings/shelq.toml cycles --corner ss_cold` and `signoff sim signoff/shelq.toml cycles --corner C` for tt, ss and ff | 7a3751d | 2026-12-22 02:07 | the ilfd_buf pull-down, taken back out at 5ef2bf2 |
| E | `signoff sim crossings/shelq.toml quad --corner C --samples 0 -j 1`, C each crossing | e19c747 | 2026-12-22 23:56 | bench quad with the path driven by the VCO, after the change to the quadrature path, four runs at once in about 2 minutes |
| F | `tclsh scripts/crossings.tcl ss_passive_low pfd_cp`, then `tclsh scripts/crossings.tcl ss_cold ff_hot ff_passive_high pfd_cp` | a5297e6, ss_passive_low at 8b7f7bd with the change of a5297e6 in the working tree | 2026-12-23 03:06 and 03:18 | bench pfd_cp with the chip's detector inputs, about 165 s a run |

Commit 5ef2bf2 differs from ac5a530 only in the filter TG (the ilfd_buf change of 7a3751d is reverted in it). Other simulations shared the machine during runs A and B, so their wall times are longer than on an idle one.
