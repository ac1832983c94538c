# Tone amplitude leakage from other tones

## Seen

The first run of the measure tests gave two failures in tone_amplitude. The record was a synthetic signal of 0.9 V plus 0.3 V at 150 MHz and 0.1 V at 300 MHz, sampled for 20 ns with uneven steps. Read at 300 MHz it gave 0.1032 V, and read at 450 MHz, where there is no tone, it gave 16 mV against a bound of 1 mV. Read at 150 MHz it gave 0.29998 V, as expected.

## Cause

The DFT window holds the largest whole number of periods of the requested frequency, and only tones at multiples of the inverse window are rejected. At 300 MHz the 20 ns record holds five periods (16.7 ns), which is two and a half periods of the 150 MHz tone, so that tone leaked into the reading. The procedure behaves as intended. The test record was at fault.

## Fix

The test record was lengthened to 21 ns, so that the windows for 150, 300 and 450 MHz all span 20 ns and hold whole periods of every tone in the signal. The readings became 0.29998 V, 0.09997 V and under 1e-15 V.

A bench that reads the reference spur must be aware of the same limit. Ripple on vctrl at harmonics of the reference is rejected when the amplitude is read at the reference frequency, because every window holds whole periods of each harmonic. A component that is not a harmonic of the requested frequency (the drift of vctrl before the loop has settled, for example) leaks into the reading. The window covers all but a fraction of a period of the record, so the record should be cut to its settled part before the amplitude is taken.

## Run

`tclsh tests/all.tcl` from the project root, tests tone_amplitude-1.2 and tone_amplitude-1.3. No ngspice run was involved.
