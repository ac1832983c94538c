# Model initial step 994 ps

The first 1.5 us run of the behavioural loop started with a phase error of 994 ps against the 1 ns intended.

Two offsets added up. The reference placement added the adc_bridge delay to the feedback path alone, although both paths pass through one. The reference had 10 ps edges, and the bridge acted at the first time point past the middle of the edge, about 5 ps late.

The bridge delay was dropped from the placement and the reference edge was cut to 2 ps. The rerun started at 998 ps, and the remaining 2 ps lies within one time step of the bridges' quantization.
