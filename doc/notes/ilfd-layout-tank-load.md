# Extracted tank load

## What was seen

The extracted core free-runs 3.7 to 6.1 % below the schematic, the most at code 0, where the bank adds least. Both were run through the free-running deck of the ILFD library (`ilfd::free_frequency`, VCO off, injection bias on), once with the schematic leaf and once with the extraction that `signoff run signoff/ilfd.toml --only pex` writes, on one ngspice thread:

| Corner | Code | Schematic (GHz) | Extracted (GHz) |
|---|---|---|---|
| tt | 0 | 1.3097 | 1.2297 |
| tt | 1 | 1.2819 | 1.2098 |
| tt | 4 | 1.2084 | 1.1510 |
| tt | 7 | 1.1414 | 1.0995 |
| ss | 0 | 1.2725 | 1.1969 |
| ss | 2 | 1.2133 | 1.1508 |
| ff | 3 | not run | 1.2044 |
| ff | 6 | 1.2053 | not run |

With every wiring capacitor taken out of the extracted netlist, code 4 at tt runs at 1.2059 GHz, so the devices as drawn agree with the schematic and the whole shift is wiring.

## Cause

Each tank side carries about 53 fF of extracted wiring: 19 fF to vss (the trunk, the tank strap and the plates of C2 or C4), 11 fF to cs (the pair's drain and source stripes and straps side by side), 12 fF to the bank nodes, 4 fF to a and 4 fF to the other side. Magic's deck counts the metal4 top plate over the metal3 bottom plate of every MIM as wiring (84 aF/um2) besides the MIM model's own capacitance, which gives 5 fF on C2 and 2 to 6 fF on each bank MIM.

## Fix

The bank was moved from under C1 and C13 to just under the pair, so that the trunks end at the last bit (76 um instead of 114 um). This took 4.6 fF off each side and raised code 4 at tt by 0.3 % in the same deck. The rest belongs to the tank as drawn. With the 1.208 GHz target and 1.2 % acceptance, calibration on the extraction takes code 1 at tt (+0.15 %), code 3 at ff (-0.3 %) and code 0 at ss (-0.9 %), the top of the bank, so the bank has no margin left at ss until the fixed tank capacitance is cut by about 60 fF a side (C2 and C4 near 5.3 um instead of 7.6 um). With C2 and C4 set to 5.3 um in the extracted netlist, the nearest codes are 2 at ss (1.2081 GHz, +0.0 %), 4 at tt (1.2018 GHz, -0.5 %) and 6 at ff (1.1984 GHz, -0.8 %). C2 and C4 were set to 5.6 um in the leaf and the layout instead, which puts the target nearer the middle of the bank over the three corners. On the extraction with 5.6 um, bench ilfd_lock calibrates to code 2 at ss (-0.34 %) and code 5 at ff (+0.57 %) at 147.5 MHz, and bench ilfd_core to code 4 at tt, so two codes remain beyond the target on either side of the spread (`signoff sim signoff/shelq.toml ilfd_lock --corner C` and `signoff sim signoff/ilfd.toml ilfd_core --corner C`).

## Run

Runs of `ilfd::free_frequency` outside signoff, with model headers written as signoff writes them for the tt, ss and ff corners of the ilfd configuration, the schematic and the extracted leaf in turn.
