# Spur bench run time and the half-rate tone

## Seen

Bench spur at ss took 294.2 s of CPU (schematic, `signoff sim signoff/shelq.toml spur --corner ss`): 117 s for three pump sweeps at 2 ps, 24.7 s for the divider delay at 2 ps and 152.5 s for the ripple run (15 reference cycles with the running VCO, ILFD and dividers at 4.17 ps). The band search and the VCO fit of the preset come on top and are not in cpu_s.

A first cut ran the ripple for 12 reference cycles, keeping the last eight as before. The reference spur held (-56.12 against -56.13 dBc), but the half-rate spur rose from -89.97 to -78.16 dBc (half_ripple_uv 28.0 to 108.9).

## Cause

The tone at half the reference rate in the kept window is mostly a start-up transient, not a steady spur. Taken over four reference cycles at a time, it falls from 86.7 to 49.6 uV across the kept window of the 15-cycle run, and from 156 to 76.5 uV across that of the 12-cycle run, at the same times after the start. Three cycles less warm-up leave more of it in the window. The reference tone changes by under 1 % between the same windows.

## Fix

The ripple run keeps its 15 cycles and takes its window at the same time as before. Its step is 6.25 ps (32 points a VCO cycle), because no VCO frequency is taken from it. On the same ss deck the ripple at the reference rate was 2756.3 uV at 6.25 ps against 2753.8 uV at 4.17 ps, and the half-rate tone 33.4 against 28.0 uV. At 8.33 ps the reference ripple moved by 1.1 % and the half-rate tone by 4 dB, so that step was not taken. The static offset comes from the chord of pump::offset alone, and the divider delay run uses a 4 ps ceiling.

## Run

`signoff sim signoff/shelq.toml spur --corner ss`, before and after. The step trials reran the ripple deck of the run before, with its step changed, by hand.
