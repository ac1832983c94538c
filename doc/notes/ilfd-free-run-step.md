# ILFD calibration read the tank slow at 20 ps

## Seen

The free-running runs that the logic's calibration is computed from used a 20 ps step, while every locking run uses 4 ps. On the extracted core at tt, code 4 ran at 1.198081 GHz at 20 ps, 1.199535 GHz at 10 ps and 1.199936 GHz at 4 ps (30 ns runs, frequency from the second half). The 20 ps figure is 0.155 % slow, so every calibration offset was 0.155 % too negative. The shifted edges divide by one plus the offset, which made f_high_ghz optimistic and f_low_ghz pessimistic by about that much. At tt the 152.5 MHz end chose code 3 at +0.79 % where code 4 lies nearer the target.

## Cause

The trapezoidal rule turns a resonance at f into a slightly lower one, by about (2 pi f h)^2 / 12 for a step h. At 1.2 GHz that is 0.19 % at 20 ps and 0.05 % at 10 ps for a bare LC tank, and the measured shift of the ILFD is a little smaller. The frequency was also taken over whatever count of periods followed 15 ns, and the divider load makes alternate periods differ by 1.6 %, so an odd count read up to 0.05 % high or low.

## Fix

Free runs are 18 ns at 10 ps, and the frequency is taken from 8 ns on over an even count of periods, because the divider load lengthens every other period by about 1.6 % (1.2088 and 1.1899 GHz alternately at tt). The residual bias is about 0.04 % low (0.033 % from the step and 0.01 % because the amplitude still grows slowly after 8 ns). A run costs 6 to 16 s of CPU in bench ilfd_lock and 4 to 11 s in ilfd_core on a machine busy with other simulations, against 5 to 8 s for the former 30 ns at 20 ps. With the corrected frequencies, tt chooses code 4 at both reference ends in both benches (-0.73 and -0.76 % in ilfd_lock, -0.69 and -0.73 % in ilfd_core).

Every bench that calibrates through the ILFD library (ilfd_lock, ilfd_core, loop, model and inj_drive) now sees these frequencies, so a code choice near the midpoint of two codes can differ from runs made before this change.

## Run

`signoff sim signoff/shelq.toml ilfd_lock --corner tt` on the extracted core, the free-running deck of code 4 rerun by hand at 20, 10 and 4 ps.
