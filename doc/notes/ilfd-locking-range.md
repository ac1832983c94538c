# ILFD locking range far below its budget

## Seen

The first cut of the ILFD (tank 10 nH, 1.2 mA, M3 and M4 at 4 um each, C1 450 fF to cs, LB 6 nH) locks over about 0.5 % of its centre at code 3, against the 7.4 % that the locking budget needs. The run was a schematic transient at tt with a stand-in for vco_buf_inj (a resistively loaded pair at 1.5 mA) giving 0.6 V peak to peak on inj and on the injection gates. At 4.945 and 4.956 GHz the output followed fin/4. At 4.935 GHz and 4.97 GHz it drifted by more than 0.04 cycle in 20 output cycles. Bench ilfd_lock at tt with the real vco_buf_inj then gave 0.75 % at code 2 and 0.56 % at codes 3 and 4.

Each change below left the ILFD unlocked at 1 % from 4 fr at code 3, with the output frequency within 0.1 % of free running:

| Change | Result at 1 % offset |
|---|---|
| M3 and M4 at 16 um or 40 um | unlocked, free-running frequency lower |
| vinj at 1.8 V instead of 1.5 V | unlocked |
| injection at 1.4 V peak to peak (stand-in load 1 kOhm) | unlocked |
| LB at 12 nH with 260 fF at cs | unlocked |
| C1 reduced to 8 fF | unlocked, no measurable change |
| tank current halved to 0.6 mA | unlocked |

## Cause

The f component injected into the tank comes from a third-order product in M3 and M4 (gate at 4f, node A at 2f, source at f). Node A only reaches about 0.12 V peak to peak at 2f, because the top PMOS source fixes the pair's total current, so the second harmonic at cs is set by the pair following the rectified tank swing and not by the full push-push current that a supply-fed tank drives into LB. Removing C1 changed nothing, so the second-harmonic feedback adds no measurable injection in this form. M3 also sits close to its threshold. At tt its threshold is 0.86 V with its source at the tank's 0.7 V, against a gate bias of 1.5 V.

The tank holds about 3.5 pF a side at 1.2 GHz, so an injected current of roughly 0.6 mA at f would be needed for 7.4 % at Q = 11 with 1.2 mA in the pair. The mixer gives a small fraction of that.

## Fix

The tank coil was raised from 10 nH to 20 nH differential, with the fixed and bank MIMs scaled down to keep code 3.5 near 1.2 GHz. The tank swing grew from 0.57 V to about 0.85 V peak to peak a side and the capacitance a side fell by half. The range at tt grew about threefold, but it is still far short of the budget:

| Code | Free-running | Locked input | Range |
|---|---|---|---|
| 2 (152.5 MHz) | 1.231 GHz | 4.860 to 4.952 GHz | 1.88 % |
| 3 (150 MHz) | 1.207 GHz | 4.766 to 4.857 GHz | 1.88 % |
| 4 (147.5 MHz) | 1.185 GHz | 4.687 to 4.766 GHz | 1.69 % |

After the shift to the worst accepted calibration error, f_low is 4.874 GHz (row at most 4.70) and f_high is 4.690 GHz (row at least 4.90). A 30 nH tank locked over about 2 % at code 3 in the stand-in run, so a larger coil alone will not close the gap. The following changes are expected to help most, roughly in this order:

- Raise the second harmonic at node A. One way is to feed the tank from vdd through a PMOS held in triode, so that the pair's 2f current flows through LB. Another is a resonant LB at 2.4 GHz with a high-Q MIM at cs. Either one conflicts with the tank common mode that DR-7 needs, so vinj must then move with it.
- Lower the pair's Vgs and raise vinj, so that M3 and M4 switch hard on the 4f swing. An lvt injection device (nfet_01v8_lvt) would also help.
- Increase the injection amplitude with a tuned load on vco_buf_inj at 4.8 GHz.
- Reduce the tank capacitance per side (a larger L with the same Q), so that the same injected current gives a wider range.

## Run

The exploratory transients were plain ngspice runs at tt (sky130A tt, 25 C, 1.8 V, coil_q 11) with the stand-in injection buffer. The table comes from `signoff sim signoff/shelq.toml ilfd_lock --corner tt` on the schematic, with the real vco_buf_inj giving about 1.2 V peak to peak on inj.

The second cut, with a 60 nH tank, is recorded in the note on the ILFD locking range set by the tank inductance.
