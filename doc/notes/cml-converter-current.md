# cml2cmos current above its share

## Seen

The first 12-transistor cml2cmos kept the sizes of the 22-transistor version (second stage 5 um pfet and 2 um nfet, then 10 and 4 um, then a 30 and 12 um driver) behind one shared standby header. The quad bench at tt gave 6.26 mA for the four converters with their 200 fF loads, above the 6 mA share, and 0.22 deg nominal. Its worst mismatch sample was 3.80 deg (signoff run of bench quad at tt, schematic).

## Cause

The 200 fF loads alone take 3.5 mA at 2.4 GHz. Of the 1.56 mA that each converter drew, 0.31 mA flowed through the header into the three self-biased inverters, and most of the rest charged the driver and its gate.

## Fix

The driver was reduced to 26 um and 10.4 um and the inverter before it to 9 um and 3.6 um, which gives 62 ps rise and 53 ps fall (20 to 80 %) at tt. The second stage was reduced to 4 um and 1.6 um. A wider second stage (6 um and 2.4 um) made the worst samples worse, because it loads the input inverter. The signoff run of bench quad at tt then gave 5.98 mA nominal and 5.94 to 6.02 mA over the twenty samples.
