# quad spacing error under mismatch

## Seen

With the first cml2cmos sizes (input inverter 2 um nfet and 5 um pfet, 50 fF coupling), the quad bench gave spacing errors of 6.5, 3.6, 5.4 and 0.9 deg at four mismatch samples at tt. These runs and those below used a header with the kit's tt_mm section and ".option seed" set to the sample number, and a stand-in differential pair in place of vco_buf_div.

## Cause

At seed 1 the differential crossings of cml_div2 were within 0.1 deg of quadrature, so the error came from the converters. Probing every stage at seed 5 showed the spacing error growing by 1 to 2 deg at each inverter. The self-biased input inverter cancels its own threshold offset, but the next inverter switches at its own trip point, which differs from the input inverter's output level by the mismatch of both. A slow edge at that node turns the offset into a delay error.

## Fix

The input inverters were widened to 4 um nfet and 10 um pfet with about 100 fF coupling. Twenty samples then gave a largest error of 5.8 deg, with four samples over 4 deg. The first driver stage was then AC-coupled from the input inverter and self-biased through its own 40 kOhm resistor, with a header and a pull-down for standby. Twenty samples gave 0.6 to 3.8 deg (mean 2.4 deg).

After the cml_div2 clock pair was widened (see the note on its sensitivity at ss), the twenty samples gave 0.9 to 4.2 deg (mean 2.4 deg). One sample (seed 2, 4.18 deg) is over the 4 deg row, and nominal tt gives 0.14 deg. The remaining error is about 1 deg from each of the input inverter, the first driver stage and the second driver stage, so the row has little margin. The mismatch run that signoff makes with the drawn vco_buf_div will decide it.
