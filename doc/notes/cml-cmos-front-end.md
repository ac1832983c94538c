# cml2cmos front end missed edges

## Seen

The first cut of cml2cmos joined the outputs of its two self-biased input inverters with weak cross-coupled inverters. Driven by cml_div2 at 2.4 GHz, the first inverter output toggled at irregular intervals of 0.37 to 0.97 ns, and clk_i_p ran near 0.5 GHz. The run was the scratch chain deck at tt (cml_div2, four cml2cmos with 200 fF each, clock from 50 ohm sine sources at 1.5 V common mode and 0.2 V amplitude, 14 ns).

## Cause

The cross-coupled pair added hysteresis. The AC-coupled gate swing of about 0.5 V pp was not enough to flip the pair every half period, because the input inverters (1 um nfet) were little stronger than the cross-coupled inverters and also carried the driver's first stage.

## Fix

The cross-coupled pair was removed and the input inverters were widened. Each input inverter now sets its own trip point through the 40 kOhm feedback resistor, and the side on in_n carries a copy of the first driver stage so that both CML outputs see the same load. The chain deck then gives 2.4 GHz on every phase with 53 ps rise time (20 to 80 %) and spacings of 89.9, 180.0 and 269.9 deg.
