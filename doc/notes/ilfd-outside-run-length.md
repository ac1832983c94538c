# ILFD outside runs too short after stepping out

## Seen

At ff, bench ilfd_lock placed the low edge of code 5 from a 25 ns run at 4.5928 GHz that slipped once and so gave no beat. The edge was put at that run, and the first confirming run one resolution inside it (4.5971 GHz) slipped at -62 MHz. The edge was placed again at 4.606 GHz and confirmed at 4.6104 GHz, which cost two extra runs. Bench ilfd_core at ff spent 12 runs on the same code, four of them stepping out from the typed prior (4 % below four times the free-running frequency, where the window at ff reaches 5.5 % below).

## Cause

A run that locked moved the next one out by twice its offset (0.4, 0.8, 1.6 and 3.2 %), and each run lasted 2.5 slip periods of Adler's law for its whole offset from the expected edge. After a locked run the edge lies beyond that run, so the next run sits much nearer the edge than its offset says, slips far more slowly and ended before its second slip. The jump from 1.6 to 3.2 % also put the slipping run far out, where one beat places an edge poorly.

## Fix

Runs step out by 1, 2, 3.5, 5.5 and 8 times the first offset, and each lasts 2.2 slip periods for its distance from the last run that locked. The typed prior is 4.5 % below and 3.3 % above four times the free-running frequency, between the windows at tt (4.0 and 3.1 %), ss (2.4 and 2.7 %) and ff (5.2 to 5.5 and 3.2 to 3.4 %).

## Run

`signoff sim signoff/shelq.toml ilfd_lock --corner ff` and `signoff sim signoff/ilfd.toml ilfd_core --corner ff` on the extracted core.
