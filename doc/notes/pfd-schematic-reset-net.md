# Detector schematic: reset net split by the redraw

The first wired drawing of the pfd schematic drew the reset line (rst) as a wire from the output of the enable NAND to the input of the reset inverter, and reached the four flop gates that take rst (MPS2, MPS3, MNS2, MNS5) through lab_pin labels named rst. The wire itself carried no label. xschem names a net only from a label or pin instance on it, and the lab attribute of a wire is not read when netlisting. The wire therefore became an unnamed net, and the four labels formed a second net of their own.

`make netlist` stopped on that sheet because xschem exited with code 10, and its netlist, compared with netgen against the netlist of the previous sheet, had 53 nets against 52, with rst split into the labelled net at the flop gates and an unnamed net at the enable NAND and reset inverter.

## Fix

A lab_wire label named rst was placed on the reset wire. With it xschem exits with code 0, and netgen reports a unique match with 99 devices and 52 nets on both sides and no property error. Every other net that the sheet reaches through labels (vdd, vss, en, rstb) also carries a label or a pin on its wired part.
