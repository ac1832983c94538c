# Logic flow: a looser placement to shorten routing

## Seen

With CORE_UTILIZATION 40 and PLACE_DENSITY 0.6, the flow took 1011 s of wall time and 1534 s of CPU on two threads, 11 minutes of it in detailed routing, which started from 2727 violations. A run with CORE_UTILIZATION 35 and PLACE_DENSITY 0.5 started routing from 2328 violations and took 916 s and 1358 s of CPU, but its worst setup slack at the slow Liberty fell from +0.120 ns to -0.025 ns (ilfd_target to chosen_ilfd, through the acceptance rule's compare).

## Cause

The looser placement lengthens the wires of the acceptance path, which has no slack to spare at 13.1 ns, and saves little routing, because most of the first iteration's violations are at the cells' pins and not in crowded regions.

## Fix

The flow keeps CORE_UTILIZATION 40 and PLACE_DENSITY 0.6.

## Run

`signoff sim signoff/shelq.toml logic_flow --corner tt` (bench logic_flow, routed and extracted layout) with each setting, the machine shared with other runs.
