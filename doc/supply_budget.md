# Supply-step budget

This file is written by `python3 -m opal_strip.supply_budget` (`make supply-budget`) and is not edited by hand. It was generated on commit 44fc8d5.

Each figure is the supply bench's shaper-output shift (shift_mv, against the specification's 5 mV) on the extracted preamplifier core and the other blocks' schematics. The whole channel is run as the bench stands. In every other copy one mechanism is made ideal in a diagnostic copy of the cells written into the run folder, never into the cells, and the remaining shift is what the other mechanisms leave.

| Copy | What is ideal |
|---|---|
| whole | nothing |
| gate | the source cascode's gate (gcfilt) is an ideal source referred to VDD at its operating value |
| source | the input-branch source (xm2) works into an ideal drain referred to VDD at its operating value, and a copy of its current feeds src, so the lag of src no longer moves the branch current through xm2's output conductance |
| fold | a current copied from the measured fold capacitance times dVDD/dt is drawn from fold, which removes the charge that the edge pushes through xm2c's drain and the fold wires to the supply side, with no load added |
| bias | the bias generator runs from an ideal supply at its operating value |
| output | the preamplifier output (pre) is an ideal source at its operating value, so the shaper, follower and bias alone show |
| floor | gate, source, fold and bias together |

Holding src itself to VDD would put the whole step across xm2c, whose output conductance then moves the branch far more than the lag does, so the source copy removes the lag's effect instead. Every ideal source takes its operating value from the whole channel's run at the same corner, over the 500 ns before the first edge.

## Shaper shift

| Copy (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| whole | 25.70 | 36.65 | 59.11 | 28.44 | 22.11 |
| gate | 17.02 | 23.82 | 44.04 | 17.48 | 14.60 |
| source | 13.76 | 15.39 | 21.52 | 14.85 | 12.60 |
| fold | 21.11 | 33.59 | 56.60 | 23.25 | 17.47 |
| bias | 25.79 | 36.62 | 59.17 | 28.45 | 22.12 |
| output | 2.16 | 1.84 | 3.75 | 2.03 | 2.74 |
| floor | 2.29 | 4.71 | 11.60 | 1.66 | 2.05 |

## Share of each mechanism

Each share is the whole channel's shift less the shift with that mechanism ideal, taken one at a time, so the shares need not add up.

| Mechanism (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gate | 8.68 | 12.84 | 15.07 | 10.96 | 7.51 |
| source | 11.94 | 21.27 | 37.59 | 13.58 | 9.52 |
| fold | 4.59 | 3.07 | 2.50 | 5.18 | 4.64 |
| bias | -0.08 | 0.03 | -0.07 | -0.02 | -0.00 |

## Input branch and fold charge

The branch figures are the change of the source cascode's channel current 20 ns and 400 ns after an edge against its level before it, for the edge with the larger change, referred to a rising supply (positive means more current). The fold charge is read in the whole channel through a 0 V probe in series with xm2c's drain and the fold wires to src, vdd, gcfilt, less its DC, over 10 ns from the rising edge. The channel part is the change of the cascode's channel current over the same window, and the rest is capacitive. The fold copy removes the capacitive part, divided by the supply step, as a capacitance.

| Whole channel | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| branch after 20 ns (µA) | 2.52 | 3.62 | 7.07 | 2.79 | 2.44 |
| branch after 400 ns (µA) | 3.09 | 4.01 | 10.35 | 3.06 | 3.09 |
| fold charge, probe (fC) | 40.22 | 52.43 | 90.49 | 41.08 | 37.95 |
| fold charge, channel (fC) | 24.29 | 35.38 | 70.72 | 25.85 | 22.70 |
| fold charge, capacitive (fC) | 15.94 | 17.05 | 19.78 | 15.23 | 15.25 |
| falling edge, probe (fC) | 39.99 | 52.51 | 87.58 | 41.75 | 38.14 |
| fold capacitance (pF) | 0.797 | 0.853 | 0.989 | 0.761 | 0.763 |

The 35 runs took 12.4 minutes, 2 at a time on one ngspice thread each.

## Failures

None.
