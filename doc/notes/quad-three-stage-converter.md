# Three-stage cml2cmos missed the mismatch row

## Seen

An 11-transistor cml2cmos with only three inverting stages missed quad_mismatch. The input inverter sensed in_n so that three inversions kept out in phase with in_p, the second stage was AC-coupled and self-biased (10 um pfet, 4 um nfet, 100 fF coupling) and drove the output stage directly, and the output stage was NOR-style (a 60 um standby header in series with a 36 um pfet, 12 um nfet, and a small pull-down on out). The quad bench, run by hand at tt with the signoff headers of the twenty mismatch samples, gave 0.84 to 4.42 deg, with samples 11 (4.42 deg) and 14 (4.01 deg) over the row. The nominal run gave 0.29 deg and 5.70 mA.

## Cause

Probing every stage at sample 11 showed the spacing error at 0.3 deg on the cml_div2 outputs, 2.3 deg after the input inverter and 4.3 deg after the second stage, with almost nothing added by the output stage. The second stage drove 3.4 times its own gate width, and the input inverter carried the second stage's full gate through 100 fF. Both edges were slow, so the drive mismatch of each stage became a delay error. Widening both stages by 1.4 brought sample 11 to 3.88 deg, but the four converters then drew 6.14 mA.

## Fix

The converter keeps four stages with a light second stage. The input inverter drives only 50 fF of coupling into a 4 um and 1.6 um self-biased inverter, which then feeds a 9 um and 3.6 um inverter and the 26 um and 10.4 um driver. The signoff run of bench quad at tt gave 1.18 to 3.73 deg over the twenty samples and 0.21 deg nominal (schematic).
