# Shaper gain and peaking time with Cf and Cpz at 200 fF units

## Failure
When the preamplifier's Cf went to 200 fF and its five Cpz units to 200 fF each, the pulse bench
on the schematic core (commit 53484e3) gave the following.

| corner | gain (mV/fC) | peaking time (ns) |
|---|---|---|
| tt | 16.97 | 29.2 |
| ss_cold | 15.59 | 35.6 |
| ss_hot | 15.53 | 34.8 |
| ff_hot | 17.47 | 25.4 |

The gain did not halve, because Cpz doubled as well. (Rd + 4k) x Cpz went from 7.8 ns to 15.9 ns,
and the longer pole integrated more of the preamplifier step, which cost the peaking-time row at
the slow corners.

## Fix
Rd is 3.8k. It was chosen to bring (Rd + 4k) x Cpz back to 7.8 ns, but the 4k in series is the
preamplifier's closed-loop output resistance Ctot/(Cf gm1), which halves with Cf to about 2k, so
the pole is about 5.8 ns. The shorter pole is kept, because the preamplifier's rise is slower than
before (ss_cold peaks at 29.3 ns, 2 ns under the limit), and the gain is set by R3. R1 is 72.8k
with C1 at 102 fF (R1 C1 = 7.4 ns), a stage gain R1/(Rd + 2k) of about 12.6, and the level
resistor stays at 0.88 R1. The peaking-time sweep's series resistance (PREAMP_OUTPUT_OHM in the
operating-points module) is 2k to match. R3 is 34.7k with C3 at 179 fF (R3 C3 = 6.2 ns). At 39k (C3 159 fF), the square
root of two above its old value, R3 gave 22.5 mV/fC at tt, so it was trimmed to centre the gain
at 20 mV/fC and the extra gain stays out of lowpass 1, whose output floor is the tighter one.

| corner | gain (mV/fC) | peaking time (ns) |
|---|---|---|
| tt | 20.11 | 23.8 |
| ss_cold | 18.36 | 29.3 |
| ss_hot | 18.71 | 27.9 |
| ff_hot | 20.36 | 20.7 |
| ff_wcs_hot | 17.92 | 28.8 |

The pulse bench at ff_cold does not run on the schematic core. Its transient operating point
fails (timestep too small at node vdd), before and after this change alike.

The noise bench gives an ENC of 668 e at tt (629 e before). The levels bench at ff_hot leaves
lowpass 1's output 179 mV above its floor at the 16 fC peak. Its only negative margin is the
preamplifier's folded cascode (-20 mV). The stability bench gives 60 deg or more on every loop at
tt and ss_cold.

Every figure in this note comes from the bench deck run through kit.bench_deck with the schematic
core (kit.leaf_cells(extracted=False)), the same deck that `signoff sim` runs, at commit 8509723.
