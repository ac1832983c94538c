# Directed tests passed without running

## Seen

The first build of the directed testbench printed `pass` for every test, each after the same 8498 clk cycles. vvp also printed `%load/v error: Net arg not a signal?` and `VVP ERROR: %cmp/u operand width mismatch` and still exited 0.

## Cause

Icarus 13 cannot run a case statement on a string. The comparison failed at run time, no branch ran, and the testbench reported its empty reason as a pass.

## Fix

The testbench chooses its test with an if chain on the name, and an unknown name misses. The bench treats any output line that contains "error" as a miss, whatever vvp's exit status, and it misses a test that printed no verdict or ran no clk cycle.

## Run

`vvp -n directed.vvp +test=NAME` for every test, before and after the change.
