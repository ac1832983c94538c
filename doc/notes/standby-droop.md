# Standby droop of C1

## What was seen

The standby leakage measurement gave a C1 change over 1 ms of standby of +4.57 mV at tt, +163 mV at ss and +0.17 mV at ff, so C1 charged up by about 2.2 nA at ss. The ss corner runs at 125 C, so a larger leakage than at tt (25 C) is expected, but not one that moves C1 by 163 mV.

## Cause

The measurement held C1 at the preset vctrl and took the current at an operating point. In that operating point every floating node is already at its standby level. The current into C1 at ss, printed device by device, comes from the pump's dummy buffer. Its tail (XMA5) is off in standby, and its load XMA4 (pfet_01v8_lvt, 16 um, gate 7 mV below vdd) passes 3.8 nA into the dummy line vdum. From there XMUPB and the off up switch XMUP (both pfet_01v8_lvt) pass 2.4 nA into vctrl. The line rises to 1.48 V, and the off filter switch MPTG (gate at vdd, source 1.48 V) passes 2.26 nA on to C1 through R. The gmin setting has no part in it (2.17 nA with gmin at 1e-12, 2.22 nA at 1e-18).

In standby the dummy line starts at vctrl, where the buffer held it, and it has a 1.5 pF capacitor of its own. At ss it reaches 1.42 V after 0.54 ms, vctrl follows it from then on (1.29 V at 0.74 ms, 1.47 V at 0.94 ms), and only then does the current into C1 approach 2.2 nA. C1 first falls by about 2 mV and rises in the last 0.2 ms. The operating point therefore applied the end state to the whole millisecond.

## Fix

C1 is now taken from a 1 ms transient of standby that starts from the state the loop leaves (C1, R, vctrl and vdum at the preset vctrl, every other node at its standby level). The change of vctrl itself is reported as well, because C2 shares it with C1 when the switch closes on wake. The operating point is kept for C1 and for the leakage once vctrl has settled.

| Corner | C1 change, operating point | C1 change, 1 ms transient | vctrl change, 1 ms transient |
|---|---|---|---|
| tt | +4.57 mV | -0.25 uV | +1.2 mV |
| ss | +163 mV | +17.3 mV | +694 mV |
| ff | +0.17 mV | +0.02 uV | +0.04 mV |

The leak path itself was then cut in the pump, which now holds its dummy line near mid-supply in standby (note on the pump's standby leakage). At ss the change over 1 ms is then -3.24 mV on C1 and -115 mV on vctrl.

## Run

top::standby_leakage alone (scratch decks with the signoff headers of each corner), presets band 7, code 4, vctrl 0.772 V at tt, band 2, code 2, vctrl 0.786 V at ss, and band 7, code 4, vctrl 0.85 V at ff, pump code 0, schematic netlists. Step sizes of 20 us and 5 us agree within 0.1 mV.
