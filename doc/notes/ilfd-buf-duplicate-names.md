# ilfd_buf netlist stopped ngspice

## Seen

The first run of bench ilfd_lock at tt stopped in the first calibration deck with "device already exists, bail out" on m.xbuf.xm11.

## Cause

ilfd_buf was drawn with the main half named from its index and the dummy half numbered after it, so the main inverter's fourth device and the dummy's first device were both M11. xschem netlists duplicate names without a warning.

## Fix

Every device in ilfd_buf now has its own number (M1 to M4 for the main half, M5 to M8 for the dummy, M9 to M18 for the NOR stages and the standby inverter). The netlist was checked by eye for unique names, and the next run of bench ilfd_lock at tt went through calibration.
