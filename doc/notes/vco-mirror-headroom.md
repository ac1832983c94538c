# VCO and buffer tails short of their currents

## Seen

With the bias leaf in the vco_bank bench at tt, the VCO drew 3.80 mA against 4.0 mA, vco_buf_div 1.14 mA against 1.2 mA and vco_buf_inj 1.37 mA against 1.5 mA. The operating point showed the VCO diode gate (ibp_vco) at 0.445 V for 43 uA, and the buffer tail nodes at 0.17 V.

## Cause

The 4 um pfet_01v8 diode needed 1.36 V of Vsg, so the tail copy left its saturation region when the tank common mode (ct) rose toward 1.0 V. In the buffers the 1.1 V gate bias put the tail node below the overdrive of the tail device.

## Fix

The VCO diode was widened to 8 um and the tail to 800 um in 100 fingers, keeping the ratio of 100. The buffer gate bias was raised to 1.3 V by the res_xhigh_po divider (R5 L = 7 um, R6 L = 18 um). The vco_bank run at tt then gave 3.86 mA for the VCO (including the 43 uA diode), 1.18 mA for vco_buf_div and 1.44 mA for vco_buf_inj.
