# Operating point at ss_cold found only by source stepping

## Failure
With the shaper's final values the stability bench stopped at ss_cold with "Transient op failed,
timestep too small". Moving R3 by 1 % either way made it converge or fail again.

## Cause
At ss_cold, gmin stepping fails already for the bias generator and the preamplifier alone (a deck with
only those two blocks), in the first cut as well, so every bench at that corner depends on source
stepping. Whether source stepping succeeds for the two channels of the stability bench changes with
small value changes in any block.

## Fix
R3 is 16.7k (l=32.6u), at which source stepping completes at ss_cold and every bench runs at every
corner. The fragility itself sits in the bias generator and preamplifier and is not removed.
