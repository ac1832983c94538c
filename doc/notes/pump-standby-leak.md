# Pump leakage into vctrl in standby

## What was seen

Over 1 ms of standby at ss (125 C, 1.71 V), vctrl rose by 694 mV and C1 by 17.2 mV, and C1 went on rising once vctrl had settled near 1.48 V. At tt and ff both changes were at most 1.2 mV.

## Cause

In standby the tail of the pump's dummy buffer (MA5) is off, but its load is still powered. The load gate oa_d floats to within a few millivolts of vdd, and MA4 (pfet_01v8_lvt, 16 um) passes 3.8 nA into the dummy line vdum at ss. The detector holds up low and dnb high in standby, so vdum, pcas and ncas form one node through MUPB and MDNB. That node rose to 1.48 V, and the off up switch MUP (also lvt, gate at vdd) passed 2.4 nA from it into vctrl. Because both lvt devices leak with their gates at vdd, gating MUPB off alone did not cut the path.

Cutting only the load supply with a regular-Vt series switch was tried first. The node then fell to 13 mV at ss and pulled vctrl down with it, so vctrl fell by 456 mV in 1 ms instead.

## Fix

The dummy line is now held near the middle of the vctrl range in standby. Two diodes in series (MPHD, pfet_01v8 4/0.5, and MNHD, nfet_01v8 0.42/8) are connected between vdd and vss through the standby switches MPH and MNH, with vdum at their midpoint. Both switches are off while en is high, so the active pump is unchanged, and bench pfd_cp gives the same static phase error as before (32.6, 52.3 and 24.8 ps at tt, ss and ff). The hold overrides the leakage of MA4 at every corner.

At the hold level, MUP and MDN both see about 0.8 V of reverse gate drive, and the MUP well stays above vctrl. With vctrl held at 0.786 V at ss, the pump and bias alone now draw 57 pA out of vctrl, where they pushed 2.18 nA into it before, and the whole top level draws 104 pA. The ss change that remains is this small sink acting on vctrl alone, because the filter switch is open.

| Corner | vdum in standby, before | vdum in standby, after | Pump current into vctrl, before | Pump current into vctrl, after |
|---|---|---|---|---|
| tt | 1.56 V | 0.86 V | 59.5 pA | -0.005 pA |
| ss | 1.43 V | 0.94 V | 2180 pA | -57 pA |
| ff | 1.66 V | 0.84 V | 2.0 pA | -0.001 pA |

| Corner | C1 change, before | C1 change, after | vctrl change, before | vctrl change, after |
|---|---|---|---|---|
| tt | -0.25 uV | -0.25 uV | +1.2 mV | +2.6 mV |
| ss | +17.2 mV | -3.24 mV | +694 mV | -115 mV |
| ff | +0.02 uV | +0.02 uV | +0.04 mV | -0.35 mV |

The hold current is 0.54, 0.65 and 0.57 uA at tt, ss and ff. The standby bench gives 0.0660 mW at ss with the hold in place, of which the pump draws 0.63 uA.

## Wake

The dummy line now wakes near vctrl instead of near vdd. With vctrl held at 0.772 V at tt and the feedback 1 ns late, the charge per reference cycle in the first 80 ns after cp_en rises, while the pump bias is still starting, falls from 148 fC to 5.8 fC on the first cycle and from 41 fC to 1.7 fC on the twelfth. At ss (vctrl 0.786 V) the same figures fall from 126 fC to 16 fC and from 36 fC to 4.9 fC. The mirror gates settle 1.6 ns later than before (367.0 ns against 365.4 ns at tt with a 0.2 ns step) and with the hold devices present but never switched on they settle as before, so the difference comes from the lower starting level of the dummy line. Bench cp gives 367.2 ns against 364.5 ns at its own 2 ns step.

## Run

The changes over 1 ms come from top::standby_leakage, called from a scratch script with the signoff headers of each corner and the schematic netlists, presets band 7, code 4, vctrl 0.772 V at tt, band 2, code 2, vctrl 0.786 V at ss, and band 7, code 4, vctrl 0.85 V at ff, pump code 0. The pump currents and standby levels come from DC operating points of the bias and cp netlists alone, in standby with vctrl held at the preset level. The hold current comes from the four hold devices alone. Standby power is from `signoff sim signoff/shelq.toml standby --corner ss`, the static phase error from `signoff sim signoff/shelq.toml pfd_cp --corner C` at each corner, and the wake from `signoff sim signoff/shelq.toml cp --corner tt` and the same bench with a 0.2 ns maximum step. The charge per cycle comes from a transient of the bias, pfd, cp and lpf netlists, with cp_en rising through 1 kOhm after two reference cycles and vctrl held.
