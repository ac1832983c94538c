# ILFD locking range set by the tank inductance

## Seen

With the bench drive raised to the swing that vco_bank measures on the VCO tank (0.75 V a side at tt), the first cut of the ILFD (20 nH tank, M3 and M4 at 4 um) locked over 2.66 % of its input at code 3, still far below the 7.4 % that the locking budget needs. Three changes to the injection path did not close the gap, and the one change that did was a larger tank inductance.

Each row below is one schematic transient at tt with code 3, the input swept upward at a constant rate through the locking range. The range is the span of input frequency over which the tank tracks fin/4 in phase. The tank MIMs were scaled with each coil only roughly, so the centre moves between rows and the ranges are compared in percent.

| Change from the first cut | Locked input, GHz | Range |
|---|---|---|
| none | 4.738 to 4.865 | 2.66 % |
| ct bypassed to vss by about 3.8 pF of MIM | 4.738 to 4.865 | 2.66 % |
| bypass, and the MIM at cs raised from 15 um to 17 um to tune LB to 2.4 GHz | 4.761 to 4.889 | 2.64 % |
| bypass, M3 and M4 on nfet_01v8_lvt at 16 um | 4.810 to 4.860 | 1.02 % |
| bypass, M3 and M4 at 8 um | 4.751 to 4.881 | 2.70 % |
| bypass, 30 nH, tank MIMs scaled down, M3 and M4 at 4 um | 4.953 to 5.105 | 3.03 % |
| as above, M3 and M4 at 8 um | 4.977 to 5.103 | 2.50 % |
| as above, tank current raised to 1.7 mA | 4.921 to 5.104 | 3.64 % |
| bypass, 40 nH, M3 and M4 at 8 um | 4.818 to 5.071 | 5.11 % |
| bypass, 40 nH, M3 and M4 at 4 um | 4.776 to 5.026 | 5.10 % |
| bypass, 50 nH, M3 and M4 at 8 um | 4.978 to 5.340 | 7.02 % |
| bypass, 60 nH, M3 and M4 at 8 um | 4.724 to 5.193 | 9.46 % |
| 60 nH, M3 and M4 at 8 um, no bypass (the second cut) | 4.627 to 5.134 | 10.40 % |

Node A stayed near 0.25 V peak to peak with and without the bypass at ct, so the second-harmonic path was not what limited the range. The lvt devices conducted between tp and tn through node A for most of the cycle and loaded the tank, whose swing fell from 0.73 V to 0.23 V peak to peak a side.

## Cause

For a given current injected at f, the locking range grows with the tank impedance at resonance divided by its Q, which is the reactance of the coil. The injected current itself grows with the tank swing, because every path from 4f to f in M3 and M4 mixes with the tank voltage at their sources. A larger coil at the same pair current raises both, so the range grew faster than L once the tank capacitance was scaled down to hold the frequency. Halving the drive at the buffer input (0.41 V a side) left the range at 9.43 % with the 60 nH tank, because vco_buf_inj already limits and the gate swing only fell from 1.09 V to 0.99 V peak to peak.

## Fix

The tank coil coil_ilfd is 60 nH differential. The fixed tank MIMs (C2, C4) are 9.1 um square (171 fF) and the bank is 3.4, 4.8 and 6.7 um square (25, 49 and 94 fF), which puts code 3 at 1.205 GHz. M3 and M4 are 8 um (4 fingers). The ct bypass was left out because it changed nothing. The 20 nH coil's shunt capacitance of 200 fF at each end was kept, and it has to be checked against the coil's own extraction once it is drawn, because it takes a larger share of the tank at 60 nH.

At ss (1.71 V, 125 C, coil_q 10, 0.41 V a side) the same sweep locked from 4.773 to 4.996 GHz (4.56 %). The ILFD drew 1.69 mA in that run against 1.29 mA at tt, and its tank swung 1.27 V against 0.80 V peak to peak a side, which is the likely reason for the narrower range.

## Run

The sweeps were plain ngspice runs of the schematic with the real bias, vco_buf_inj, ilfd_buf and tspc_div2, a 150 ns sweep at 5 ps steps, with the VCO tank modelled as sines at a 1.0 V common mode behind 50 Ohm. The sweep gives the pull-in edge at the low end and the hold edge at the high end, so it reads wider than the bisection in bench ilfd_lock, which starts every run unlocked.
