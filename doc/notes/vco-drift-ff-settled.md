# VCO drift row missed at ff once the tank is settled

## Seen

With the settled VCO benches (note "VCO benches measured the tank before it settled"), vco_drift at ff prints vctrl_high_v = 1.6 V, so the row vco_drift_high is missed. Three bands chosen at -40 C cannot reach the top of their share of the reference range at 125 C inside the window.

| Band chosen at -40 C | Target | Highest at 125 C, 1.25 V |
|---|---|---|
| 11 | 4.8625 GHz | 4.8597 GHz |
| 12 | 4.8151 GHz | 4.8119 GHz |
| 13 | 4.7689 GHz | 4.7677 GHz |

The same bench before the change printed 1.199 V at ff in the whole run, and vctrl_low_v moved from 0.618 to 0.546 V at ss. At tt the figures are 0.632 and 1.061 V, at ss 0.546 and 1.119 V, and vctrl_low_v at ff is 0.622 V.

Runs of 6 ns with a window from 5 to 6 ns, one level each, agree with the bench within 0.4 MHz at ff: band 10 at -40 C and 0.85 V gives 4881.69 MHz (bench 4881.37), band 11 at -40 C and 0.85 V 4834.59 MHz (bench 4834.24), and band 11 at 125 C and 1.25 V 4859.51 MHz (bench 4859.67). The share of band 11 ends one count above the midpoint to band 10, at 4862.8 MHz, which band 11 does not reach at 125 C.

## Cause

The VCO design itself. The upper half of the window at 125 C on the ff bands adds too little, because the curve flattens above about 1.1 V (about 13 MHz from 1.05 to 1.25 V on band 11), as described in the note "Attempts at the VCO drift rows". The previous pass at ff rested on frequencies taken while the tank was still growing, which were up to 25 MHz low and differed from level to level.

## Fix

None in the benches, which now measure the settled tank. The row needs about 3 MHz more at the top of the window at ff and 125 C, or a narrower share for bands 11 to 13 (a smaller band step). The varactor of 31.5 um with a fixed MIM of 17.80 um, recorded in that note as holding the row at ff, has not been run with the settled benches.

## Run

`signoff sim signoff/shelq.toml vco_drift --corner ff`, schematic with the extracted ILFD as load, and single-level runs of the vco_bank circuit to 6 ns with the ff corner files of that run.
