# quad bench stopped on the CPU time

## Seen

The first run of the quad bench printed spacing_error_deg, duty_error_pct and output_current_ma, then stopped with "bench: no analysis time in the log" (tt, by hand with the SIGNOFF variables set and a stand-in vco_buf_div).

## Cause

The deck ends its control block with quit, so ngspice never printed its closing summary and the log held no analysis time for the cpu_s figure.

## Fix

The control block runs "rusage time" before quit. The next run printed cpu_s = 6.5.
