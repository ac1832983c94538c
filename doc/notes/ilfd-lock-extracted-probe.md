# ILFD operating point on the extraction

## What failed

In the first whole run with the extracted ILFD core (`.ci/run` on a clean clone, commit 3c3ed90), bench ilfd_lock measured its windows at tt, ss and ff and then stopped with an ngspice error in its operating-point deck: "no such device or model name m.xilfd.xm3.msky130_fd_pr__nfet_01v8". Both ILFD rows of the loop's table had no value at any corner.

## Cause

The deck printed the threshold of the injector M3 by its schematic instance name. Magic's extraction renumbers the devices and splits M3 into its eight fingers, so xm3 does not exist in the extracted leaf.

## Fix

`ilfd::injector_instance` finds the first nfet whose gate is on g and whose source and drain are on a and tp, which is M3 in the schematic and one of its fingers in the extraction, and the operating-point deck prints that device. On the extracted leaf of the same run it finds x80, whose threshold is 0.858 V at tt with vgs 0.601 V (the op deck of that run rerun by hand). tests/ilfd.test covers the schematic name, a finger with source and drain either way, and a leaf without the device.
