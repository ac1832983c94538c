# Wrong charge sign at the top of the window

## What was seen

The pfd_cp bench at tt, with vctrl held at 1.25 V, gave a net charge of -15.2 fC per reference cycle with the reference 10 ps ahead of the feedback, where a positive charge was expected. The zero-charge offset there is 71 ps (the feedback leads), against -10 ps at 0.45 V and -2 ps at 0.85 V, so the dead-zone check fails at 1.25 V while the static error (71 ps) stays inside its 100 ps row.

## Cause

The replica amplifier in the pump is a five-transistor follower with an NMOS lvt input pair and a 52 uA tail. At 1.25 V it holds the dummy node at only 1.17 V on average. The diode-connected pfet_01v8 load sets the input device's drain near 0.95 V, which leaves that device out of saturation with its gate at 1.25 V. The follower's gain collapses, every switch-over moves ncas and pcas by about 80 mV more than at mid window, and the charge shared with the output is one-sided.

## Fix

The follower load is now pfet_01v8_lvt (W = 16 um, L = 1 um), which lifts the input device's drain to about 1.1 V. The input pair is 80 um wide at L = 1 um. The same debug transient at 1.25 V gives an average dummy node of 1.249 V.

With the redrawn detector, equal drive on both outputs left a charge of -8.3 fC at zero offset at 0.85 V (static error +26 ps), although upb was low for 228 ps and dn high for 221 ps. The PMOS steering pair appears to conduct for a shorter part of its pulse than the NMOS pair. The dn and dnb drivers are now weaker in their rise (P = 2 um, N = 2 um), which narrows DN until the charge at zero offset is within 2.6 fC of zero at all three levels at tt.

| Run, schematic | 0.45 V | 0.85 V | 1.25 V | static_error_ps | dead_zone_ok |
|---|---|---|---|---|---|
| pfd_cp tt, zero-charge offset (ps) | -4.1 | 5.8 | 5.8 | 5.8 | 1 |
| pfd_cp ss, zero-charge offset (ps) | -6.6 | 11.1 | 13.0 | 13.0 | 0 |
| pfd_cp ff, zero-charge offset (ps) | 1637 | 0.4 | -1.9 | 1637 | 0 |

The ss corner still misses the dead-zone check at 0.85 V and 1.25 V. At ff the two runs at 0.45 V started from an operating point that ngspice did not find (singular matrix at xbias.vref, source stepping failed), and both gave -4.5 fC, so that column shows a pump without current rather than the pump. A debug transient of the same deck at ff, 0.45 V and zero offset printed the same warnings but gave +2.0 fC, so the figure at ff depends on where that operating point search ends.

The dummy node sits 28 mV above vctrl at 0.45 V at tt (DC) and 50 mV at ff (transient average), because the lvt pair needs about 0.42 V of gate-source voltage and the tail device is left with 29 mV (16 uA of its 53 uA at tt). Longer input devices and a complementary PMOS pair in parallel were tried in debug runs and did not reduce that offset. With an ideal replica in the same debug deck the charges at zero offset still differ by 3.6 fC between 0.45 V and 1.25 V, which leaves a margin of about 1 fC at tt against the 2.6 fC of a 10 ps offset.

## Run

`signoff sim signoff/shelq.toml pfd_cp` at tt, ss and ff. Debug transients of the same deck (pfd, cp, lpf and bias netlists, headers of signoff's tt and ff corners) at zero offset print the charge per cycle and the average, minimum and maximum of vdum. DC operating points of the cp with static steering print vdum, the tail node and the tail current at 0.45, 0.85 and 1.25 V.
