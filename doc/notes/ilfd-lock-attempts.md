# Attempts at the ILFD locking rows

The rows ilfd_lock_low (f_low_ghz at most 4.70) and ilfd_lock_high (f_high_ghz at least 4.90) are judged at the calibrated code, with the edges shifted to the worst accepted calibration error of 1.2 %. With a window centred on four times the calibration target, both rows need a locking range of about 6.6 % of the input plus the centring error and the bisection resolution.

## Exploration on the geometry-derived coils

Each row below is one bisection of both edges at code 7, tt, through the window procedure of the shelq::ilfd package (4 steps from 7 % either side, 20 ns to settle, 40 ns judged, so a resolution of 0.44 %). The runs were plain ngspice decks with the real bias, vco_buf_inj driven by the VCO swing measured at tt, ilfd_buf and the first TSPC.

| Change | Free-running, GHz | Locked input, GHz | Range | Centre against 4 fr |
|---|---|---|---|---|
| 41 nH coil, injection gate at 1.5 V from the vdd divider (M3 gate 0.17 V below its threshold) | 1.239 | 4.760 to 5.020 | 5.32 % | -1.31 % |
| as above, without C1 | 1.239 | no lock within 4 % | | |
| 41 nH, gate 0.02 V above the threshold (stacked replica) | 1.238 | 4.823 to 4.975 | 3.10 % | -1.09 % |
| 41 nH, gate at 1.35 V (0.32 V below) | 1.227 | 4.759 to 5.017 | 5.27 % | -0.44 % |
| 41 nH, gate at 1.2 V (0.47 V below) | 1.211 | 4.760 to 4.972 | 4.36 % | +0.44 % |
| 50 nH, gate at 1.35 V | 1.157 | 4.447 to 4.730 | 6.18 % | -0.87 % |
| 41 nH, gate at 1.35 V, M3 and M4 at 16 um | 1.242 | 4.749 to 5.010 | 5.34 % | -1.75 % |
| 50 nH, gate from the replica (0.25 V below), off nodes biased | 1.163 | 4.429 to 4.734 | 6.66 % | -1.53 % |
| as above, vco_buf_inj at 2.5 mA | 1.163 | 4.428 to 4.733 | 6.66 % | -1.53 % |
| 56 nH (960 fF to substrate) | 1.065 | 4.054 to 4.333 | 6.66 % | -1.53 % |
| 50 nH, ILFD at 0.88 mA | 1.157 | 4.467 to 4.690 | 4.87 % | -1.09 % |
| 50 nH, ILFD at 1.46 mA | 1.162 | 4.424 to 4.750 | 7.09 % | -1.31 % |
| 50 nH, C1 at 150 fF | 1.160 | 4.476 to 4.700 | 4.87 % | -1.09 % |

The range follows the coil inductance, the pair current and C1, and not the injection amplitude or the size of M3 and M4. A gate bias near the threshold makes M3 and M4 conduct between the tank sides through node a for most of the cycle, which narrows the range. C1 at 150 fF moves the free-running frequency by only 0.3 % against 450 fF, so the f-frequency loading of node a is small at the present C1, and the 2f feedback is worth about 1.8 % of range.

## Bench runs of the redesigned ILFD

The tank was then built on the 50 nH coil with the replica gate bias, the off nodes biased, C1 at 0.9 pF, the pair at 1.2 mA and the bank re-centred (fixed MIM 122 fF, bank 35, 69 and 130 fF a side). Bench ilfd_lock bisects the chosen code five steps from 6 % either side (0.19 % resolution), judging each run over 80 ns after 25 ns of settling. A slip with a period under 80 ns shows as a whole cycle of phase.

| Attempt | Corner | Code | Locked input, GHz | Range | f_low_ghz | f_high_ghz |
|---|---|---|---|---|---|---|
| target 1.211 GHz | tt | 4 | 4.6272 to 4.9711 | 7.17 % | 4.7004 (printed 4.7) | 4.927 |
| target 1.211 GHz | ss | 2 | 4.7174 to 4.9612 | 5.04 % | 4.801 | 4.927 |
| target 1.208 GHz | tt | 4 | 4.6272 to 4.9711 | 7.17 % | 4.6886 | 4.9158 |
| target 1.208 GHz | ff | 6 | 4.5445 to 4.9606 | 8.76 % | 4.6061 | 4.9069 |
| target 1.208 GHz | ss | 2 | 4.7174 to 4.9612 | 5.04 % | 4.7895 | 4.9158 |

At ss the window is 2.1 % narrower than at tt and sits 0.47 % above four times the free-running frequency, where tt sits 0.56 % below and ff 1.5 % below. ilfd_lock_low therefore misses at ss by 90 MHz, and no target that keeps tt and ff inside their rows can recover it. The levers that widened the range at tt were the coil inductance, the pair current (7.09 % at 1.46 mA against 6.66 % at 1.17 mA) and C1. Raising the pair current beyond the 1.2 mA budget or moving to a larger coil with its larger substrate capacitance was not run at ss.

## Exploration at ss

With the target fixed at 1.208 GHz, the shifted edges meet both rows at a corner when the low edge lies at least 3.88 % below and the high edge at least 2.64 % above four times the free-running frequency of the chosen code. The runs below were plain ngspice decks at code 2 through the shelq::ilfd package, with the corner's own VCO swing, 25 ns of settling and 80 ns judged. A window is four bisection steps from 6 % either side (0.375 % resolution). Otherwise single lock tests were run at the stated offsets from four times the free-running frequency.

| Change | Corner | Free-running, GHz | ILFD current, mA | Result |
|---|---|---|---|---|
| none | ss | 1.2042 | 1.258 | 4.7264 to 4.9612 GHz, 4.85 %, centre +0.56 % |
| none | ss at 25 C | 1.2201 | 0.962 | locked at -3.0 % |
| none | ss with coil Q 11 | 1.2043 | 1.258 | unlocked at -3.0 % |
| none | ss at 1.8 V | 1.2048 | 1.288 | unlocked at -3.0 % |
| none | tt at 125 C | 1.2288 | 1.566 | unlocked at -3.0 % |
| pair at 1.56 mA (M6 150 um) | ss | 1.1956 | 1.562 | unlocked at -2.1 % and +3.5 % |
| pair at 1.01 mA (M6 96 um) | ss | 1.2096 | 1.012 | unlocked at -3.0 %, locked at -2.0 % |
| RINJ1 4 um (gate nearer the threshold) | ss | 1.2100 | 1.258 | unlocked at -3.3 % |
| RINJ1 18 um (gate further below) | ss | 1.1981 | 1.257 | unlocked at -3.0 % and -2.0 % |
| C13 200 fF | ss | 1.1997 | 1.258 | locked at -2.5 %, unlocked at +3.2 % |
| C13 50 fF | ss | 1.1960 | 1.258 | unlocked at -3.0 %, locked at -2.0 % |
| M3 and M4 at 16 um | ss | 1.2171 | 1.258 | 4.7223 to 4.9778 GHz, 5.27 %, centre -0.38 % |
| M3 and M4 at 24 um | ss | 1.2181 | 1.256 | unlocked at -3.9 % and +2.7 % |
| M3 and M4 at 16 um, pair at 1.01 mA | ss | 1.2145 | 1.011 | unlocked at -3.9 % and -3.0 % |
| M3 and M4 at 16 um, C1 1.5 pF | ss | 1.2089 | 1.258 | 4.6904 to 4.9805 GHz, 6.00 %, centre 0.00 % |
| M3 and M4 at 16 um, C1 1.5 pF | tt (code 4) | 1.2040 | 1.168 | 4.5992 to 4.9785 GHz, 7.92 %, centre -0.56 % |
| M3 and M4 at 16 um, C1 2.2 pF | ss | 1.2044 | 1.258 | low edge 2.6 to 3.0 % below, high edge above +3.0 % |
| M3 and M4 at 16 um, C1 1.5 pF, C12 240 fF | ss | 1.2096 | 1.257 | unlocked at -3.9 % and -3.5 % |
| M3 and M4 at 16 um, C1 1.5 pF, RINJ1 7 um | ss | 1.2103 | 1.257 | unlocked at -3.5 %, locked at +2.7 % |
| M3 and M4 at 16 um, C1 1.5 pF, pair at 1.50 mA (M6 144 um) | ss | 1.2078 | 1.504 | unlocked at -3.5 %, locked at +2.7 % |

The ss window is narrowed by temperature, as the note on the ILFD window at ss explains. The bench runs that follow are on M3 and M4 at 16 um with C1 at 1.5 pF.

## Bench runs with larger injectors and C1

M3 and M4 were raised to 16 um and C1 to 1.5 pF, with the target kept at 1.208 GHz. The bench settings are those of the earlier bench runs.

| Corner | Code | Locked input, GHz | Range | Without C1 | Centre against 4 fr | f_low_ghz | f_high_ghz | ILFD current |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 4.5992 to 4.9785 | 7.92 % | 2.96 % | -0.56 % | 4.6703 | 4.9337 | 1.168 mA |
| ss | 2 | 4.6904 to 4.9805 | 6.00 % | 1.49 % | 0.00 % | 4.7436 | 4.9158 | 1.258 mA |
| ff | 6 | 4.5335 to 4.9659 | 9.10 % | 4.43 % | -1.13 % | 4.6153 | 4.9337 | 1.136 mA |

Both rows improve at every corner. ilfd_lock_low still misses at ss, by 44 MHz against 90 MHz before, because the ss window is 6.00 % wide where the rows need about 6.6 %. The low edge at ss lies 3.0 % below four times the free-running frequency and must reach 3.88 %. A lower target cannot recover it, because the high edge at ss has only 16 MHz of margin. None of the further changes in the table above (C12, RINJ1, pair current, C1 at 2.2 pF, 24 um injectors) moved the low edge at ss past 3.5 % below. The next step is a pair and injection bias whose strength holds over temperature rather than process, because the ss devices at 25 C already lock 3 % below. CPU time was 874 s at tt, 823 s at ss and 1224 s at ff.

Each bench run is `signoff sim signoff/shelq.toml ilfd_lock --corner C` on the schematic. CPU time was 965 s and 900 s at tt, 971 s and 930 s at ss, and 967 s at ff.

## On the extracted core

With the drawn core extracted into the chain and its fixed tank capacitors re-centred (C2 and C4 at 5.6 um), bench ilfd_lock in the whole run gave:

| Corner | Codes (147.5, 152.5 MHz) | Offsets | Locked input, GHz | Range | Without C1 | f_low_ghz | f_high_ghz |
|---|---|---|---|---|---|---|---|
| tt | 4, 3 | -0.79 %, +0.79 % | 4.688 to 4.945 (worst of both codes) | 6.96 % | 2.98 % | 4.7069 | 4.9248 |
| ss | 2, 2 | -0.34 %, -0.37 % | 4.706 to 4.941 | 4.87 % | 1.49 % | 4.7803 | 4.8979 |
| ff | 5, 5 | +0.57 %, +0.53 % | 4.612 to 5.013 | 8.33 % | 4.43 % | 4.6428 | 4.9248 |

The extracted core loses about 1 % of range at tt and ss against the schematic (7.92 and 6.00 %), because the 53 fF of wiring on each tank side lowers the tank impedance for the same injected current. ilfd_lock_low now misses at tt as well as at ss, because at 152.5 MHz tt chooses code 3, whose low edge lies 3.74 % below four times its free-running frequency against the 3.89 % that the shifted edge needs. ilfd_lock_high misses at ss by 2 MHz (raw edge 4.9405 GHz against 4.9427 GHz needed at the offset of code 2).

A scratch run at ss on the same extraction with the injection coupling capacitor C12 raised from 8 to 10 um (the extracted netlist edited, the ss lock deck of bench ilfd_lock at code 2 rerun by hand) locked at 4.950 GHz, where the 8 um core does not, and did not lock at 4.959 GHz or at 4.688 GHz. The upper edge moves up by about 10 MHz, enough for ilfd_lock_high at ss, while the low edge gains nothing that this run could show. The C12 change needs the layout's upper block redrawn and every ILFD bench run again, which did not fit in the run that made the figures above.
