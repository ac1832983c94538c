# Pump enabled at lock entry drove vctrl the wrong way

## Seen

The first runs of the loop deck at tt enabled cp_en half a nanosecond before the first reference edge, after the feedback dividers had been released. With the feedback 1 ns late, vctrl fell from its preset of 1.09 V to 1.04 V within 30 ns and the phase error grew by about 6 ps a cycle, from 1.00 to 1.19 ns over 43 reference cycles. A 70 ns run of bias, pfd, cp and lpf alone, with the feedback 1 ns late and vctrl starting at 1.09 V, reproduced it when cp_en rose at 17.6 ns (vctrl 1.04 V at 45 ns), and with cp_en high from the start vctrl rose to 1.33 V within 10 ns, as it should.

## Cause

The pump and its reference current (ibn_cp, gated by cp_en in the bias leaf) start from off when cp_en rises. Until the V-to-I, the mirrors and the replica amplifier have settled, the first pulses dump charge of the wrong sign on vctrl. The loop cannot recover while the wrong charge keeps coming, so the error grows.

## Fix

The loop and cycles benches now hold cp_en high from the start, with no edge for the detector to answer until the first reference edge, which is placed 1 ns ahead of the first feedback edge after the release. The wake time of the pump and bias is part of the wake bench, which is not built yet and stands on the pending list, and the sequencer's wait before the pump is enabled must exceed it.
