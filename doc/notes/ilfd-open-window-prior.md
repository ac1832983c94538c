# Window without C1 expected in the wrong place

## Seen

The first run of bench ilfd_lock with edges placed from beats stopped at tt with "code 4 still locks 1.6 % outside its expected edge". The window without C1 was expected about four times the free-running frequency of the open leaf (4.711 GHz at code 4), with the window with C1 narrowed to 45 % of its half range. The run below it slipped (4.597 GHz, beat -141 MHz), but 4.785, 4.804 and 4.842 GHz all locked above it.

## Cause

Without C1 the tank runs 1.8 % slower free (1.178 against 1.199 GHz at code 4), but the injected window keeps about the centre of the window with C1 (4.78 GHz). An expectation tied to the open leaf's own free-running frequency therefore sat 1.5 % low, and the outward steps (0.4, 0.8 and 1.6 %) stopped short of the high edge.

## Fix

The open leaf is expected about the centre of the window with C1 at the same code, over 55 % of its range (the window without C1 spans 43 to 55 % of the window with C1 at tt and ss), and runs step out further (note on the ILFD outside run length).

## Run

benches/ilfd_lock.tcl run by hand at tt on the header and extracted netlist of a `signoff sim signoff/shelq.toml ilfd_lock --corner tt` run.
