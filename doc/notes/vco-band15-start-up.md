# VCO band 15 did not start at ss after the bank was widened

## Seen

With the bank MIM sides raised by 1.125 times for the band search (switches unchanged at 6, 12, 24 and 48 um), band 15 at ss and vctrl 0.85 V did not oscillate. In a 16 ns run of the vco_bank circuit the differential tank amplitude fell from 0.033 V to 0.018 V after the start-up kick, where the previous bank grew slowly from 0.058 V. Band 13 still grew, from 0.046 to 0.079 V over 12 ns. The frequency that vco_bank printed for band 15 came from the decaying ring, so the bench did not catch the failure.

## Cause

The larger MIM capacitors in series with the same switch resistance lowered the bank Q from about 20 to about 16. With every bit on, the bank sets most of the tank loss, and at ss and 125 C the pair had little gain to spare at the lowest band.

## Fix

The switches were widened by 1.5 times (9, 18, 36 and 72 um), which brings the bank Q to about 24, and the fixed MIM was reduced from 18.00 to 17.89 um to make up for the added off-state capacitance. Band 15 at ss then grew from 0.049 V to 0.109 V over 12 ns, and band 1 settled at 1.09 V within 5 ns.

Note that at ss the tank has not settled by the end of the vco_bank window (2 to 4 ns), so amplitude_v, inj_swing_v and div_swing_v at ss are taken while the swing is still growing. Band 1 at ss gave 0.87 V in the window and 1.09 V once settled.

## Run

A deck of the vco_bank circuit with the ss header of signoff, the same kick and a 16 ns transient, on bands 1, 11, 13 and 15 at vctrl 0.85 V (schematic netlist).
