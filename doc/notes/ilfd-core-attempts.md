# Attempts at the ILFD core rows at ss

The rows ilfd_core_low (f_low_ghz at most 4.70) and ilfd_core_high (f_high_ghz at least 4.90) judge the ILFD alone. Bench ilfd_core calibrates the ILFD by count, replaces vco_buf_inj by a sine at its output common mode behind its output resistance, and shifts the bisected edges to the worst accepted code offset of 1.2 %. Both rows are met at tt and ff on the schematic and both are missed at ss.

## Drive of the bench

Script inj_drive measured vco_buf_inj with the real VCO on the bands that the search picks for 4.72 and 4.88 GHz (tt 8 and 5, ss 4 and 1, ff 14 and 10) at vctrl 0.55 and 1.15 V, loaded by the ILFD at its calibrated code, ilfd_buf and the first TSPC. The swing is the fundamental at inj over 14 to 16 ns, and the resistance is the real part of the output impedance from an .ac at 4.8 GHz with the ILFD current taken out through a probe.

| Corner | Smallest swing, V | Common mode, V | DC output, VCO off, V | Output impedance at 4.8 GHz, Ohm |
|---|---|---|---|---|
| tt | 0.5405 | 1.141 | 1.159 | 677.2 - j192.9 |
| ss | 0.4884 | 0.9562 | 0.9619 | 769.8 - j241.4 |
| ff | 0.5173 | 1.341 | 1.361 | 583.5 - j141.2 |

Run: `signoff sim signoff/shelq.toml inj_drive --corner C` on the schematic, 128, 137 and 158 s of CPU at tt, ss and ff.

The first form of the bench typed the loaded swing as the source amplitude, so the swing at inj behind the resistance was smaller than in the loop. At the window centre it is 0.452 V against 0.540 V at tt, 0.387 V against 0.488 V at ss and 0.452 V against 0.517 V at ff (ratios of 0.84, 0.79 and 0.88, from the bench's own lock deck at the centre rerun with v(inj) written). The edges of that form were therefore pessimistic against bench ilfd_lock. The bench now raises the source amplitude until inj swings the typed swing at the calibrated code (two passes of a 12 ns deck, `ilfd::thevenin`), so the loaded swing is the one that the buffer delivers.

## Attempts

Every run is bench ilfd_core at ss on the schematic, code 2 chosen at both reference ends (offset +0.14 % at 147.5 MHz, +0.10 % at 152.5 MHz), bisection of 0.19 % resolution and 80 ns judged.

| Attempt | Locked input, GHz | Range | f_low_ghz | f_high_ghz |
|---|---|---|---|---|
| typed drive, 0.4884 V behind 769.8 Ohm (.ac resistance) | 4.7104 to 4.9643 | 5.25 % | 4.762 | 4.8979 |
| 0.4884 V behind 681.6 Ohm, the resistance seen by a 50 uA test current at 4.8 GHz with the VCO running on band 4 at 0.55 V | 4.7007 to 4.9637 | 5.44 % | 4.7528 | 4.8979 |
| 0.615 V behind 769.8 Ohm, the Thevenin voltage that gives the loop's 0.488 V at inj | 4.6922 to 4.9825 | 6.00 % | 4.7436 | 4.9158 |

The first row is `signoff sim signoff/ilfd.toml ilfd_core --corner ss --schematic` (504.6 s of CPU). The other two rows ran the same bench by hand with the drive changed in a copy (449.1 and 431.0 s). The large-signal resistance at tt and ff was 639.2 - j268.6 and 618.9 - j193.8 Ohm.

The third attempt reproduces bench ilfd_lock at ss exactly (f_low 4.7436, f_high 4.9158 GHz), which shows that the core driven through the buffer's Thevenin equivalent behaves as it does in the chain. With a window centred on four times the calibration target, the rows need a locking range of about 6.6 % at ss. The ILFD reaches 5.0 to 6.0 % there, so ilfd_core_low misses at ss for the same reason as ilfd_lock_low, and ilfd_core_high misses only because the typed drive is the loaded swing. Meeting the low row needs a wider range of the ILFD itself at ss (the levers in the attempts at the ILFD locking rows are the coil inductance, the pair current and C1).

## On the extracted core

With the drawn core re-centred (C2 and C4 at 5.6 um) and the source set for the delivered swing, `signoff sim signoff/ilfd.toml ilfd_core --corner C` on the extraction gives:

| Corner | Code, offset | Source for the swing | Locked input, GHz | Range | f_low_ghz | f_high_ghz | CPU, s |
|---|---|---|---|---|---|---|---|
| tt | 4, -0.76 % | 0.695 V for 0.5405 V | 4.605 to 4.947 | 7.15 % | 4.6978 | 4.9248 | 1331 |
| ss | 2, -0.30 % | 0.675 V for 0.4884 V | 4.699 to 4.961 | 5.42 % | 4.7711 | 4.9158 | 1348 |
| ff | 5, +0.60 % | 0.628 V for 0.5173 V | 4.605 to 5.024 | 8.71 % | 4.6336 | 4.9337 | 1347 |

ilfd_core_high is met at every corner and ilfd_core_low at tt and ff. At ss the window is 5.42 % wide against about 6.6 % needed, so the low row stays missed there for the reason given above. The shifted low edge equals 4 x 1.208 GHz x 1.012 x (1 - w), where w is the window's low edge below four times the free-running frequency, so no choice of code or bank moves it. It needs w of at least 3.9 % at ss, where the extracted core reaches 2.4 %.
