# Supply-step budget

This file is written by `python3 -m opal_strip.supply_budget` (`make supply-budget`) and is not edited by hand. It was generated on commit 6e46511.

Each figure is the supply bench's shaper-output shift (shift_mv, against the specification's 5 mV) on the extracted preamplifier core and the other blocks' schematics. The whole channel is run as the bench stands. In every other copy one mechanism is made ideal in a diagnostic copy of the cells written into the run folder, never into the cells, and the remaining shift is what the other mechanisms leave.

| Copy | What is ideal |
|---|---|
| whole | nothing |
| gate | the source cascode's gate (gcfilt) is an ideal source referred to VDD at its operating value |
| source | the input-branch source (xm2) works into an ideal drain referred to VDD at its operating value, and a copy of its current feeds src, so the lag of src no longer moves the branch current through xm2's output conductance |
| fold | as in the replica copy, and a current copied from the measured fold capacitance times dVDD/dt is drawn from fold, which removes the charge that the edge pushes through xm2c's drain and the fold wires to the supply side, with no load added |
| replica | the replica's mirror (xmrm) works into a node held at fold's operating level, and its operating current is drawn from fold by an ideal source, so fold keeps its operating point and loses nothing that the replica senses |
| bias | the bias generator runs from an ideal supply at its operating value |
| output | the preamplifier output (pre) is an ideal source at its operating value, so the shaper, follower and bias alone show |
| floor | gate, source, replica, fold and bias together |

Holding src itself to VDD would put the whole step across xm2c, whose output conductance then moves the branch far more than the lag does, so the source copy removes the lag's effect instead. Every ideal source takes its operating value from the whole channel's run at the same corner, over the 500 ns before the first edge. The replica copy keeps xmrd's standing current, which then reaches fold through nothing but the ideal source, so that the copy differs from the whole channel only in the sensed charge.

## Shaper shift

| Copy (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| whole | 4.50 | 5.42 | 7.91 | 4.02 | 4.42 |
| gate | 3.44 | 3.36 | 6.28 | 3.94 | 3.66 |
| source | 4.96 | 6.11 | 6.39 | 5.57 | 4.48 |
| fold | 4.11 | 6.03 | 9.33 | 3.94 | 3.22 |
| replica | 22.37 | 22.67 | 26.63 | 23.65 | 22.37 |
| bias | 4.48 | 5.42 | 7.93 | 4.03 | 4.43 |
| output | 2.00 | 2.11 | 2.27 | 1.89 | 2.01 |
| floor | 1.88 | 1.68 | 2.87 | 2.91 | 1.71 |

## Share of each mechanism

Each share is the whole channel's shift less the shift with that mechanism ideal, taken one at a time, so the shares need not add up. The fold share is what an ideal replica gains over the drawn one, and a negative replica share is the shift that the replica saves.

| Mechanism (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gate | 1.06 | 2.06 | 1.63 | 0.08 | 0.77 |
| source | -0.46 | -0.69 | 1.52 | -1.54 | -0.06 |
| fold | 0.39 | -0.61 | -1.42 | 0.09 | 1.21 |
| replica | -17.88 | -17.25 | -18.73 | -19.62 | -17.94 |
| bias | 0.02 | -0.01 | -0.03 | -0.01 | -0.01 |

## Input branch and fold charge

The branch figures are the change of the source cascode's channel current 20 ns and 400 ns after an edge against its level before it, for the edge with the larger change, referred to a rising supply (positive means more current). The fold charge is read in the whole channel through a 0 V probe in series with xm2c's drain and the fold wires to src, vdd, gcfilt, less its DC, over 10 ns from the rising edge. The channel part is the change of the cascode's channel current over the same window, and the rest is capacitive. The fold copy removes the capacitive part, divided by the supply step, as a capacitance.

| Whole channel | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| branch after 20 ns (µA) | 1.03 | 1.16 | 1.58 | 0.90 | 0.95 |
| branch after 400 ns (µA) | 7.21 | 7.77 | 9.97 | 5.41 | 6.46 |
| src lag after 20 ns (% of the step) | 1.47 | 1.59 | 3.05 | 1.14 | 1.38 |
| fold charge, probe (fC) | 74.51 | 78.56 | 96.21 | 61.45 | 68.17 |
| fold charge, channel (fC) | 45.56 | 49.63 | 65.66 | 33.42 | 40.44 |
| fold charge, capacitive (fC) | 28.96 | 28.94 | 30.54 | 28.03 | 27.72 |
| falling edge, probe (fC) | 6.06 | 4.04 | 4.95 | 12.55 | 9.20 |
| fold capacitance (pF) | 1.448 | 1.447 | 1.528 | 1.402 | 1.386 |
| removed, rising edge (%) | 113.0 | 119.2 | 113.3 | 110.0 | 109.6 |
| removed, falling edge (%) | 99.1 | 104.4 | 93.5 | 100.5 | 96.2 |
| sensing capacitance (pF) | 1.311 | 1.363 | 1.361 | 1.249 | 1.237 |
| diode standing current (µA) | 95.3 | 61.3 | 106.1 | 89.0 | 141.0 |
| sensed at 20 mV/ns (µA) | 26.2 | 27.3 | 27.2 | 25.0 | 24.7 |
| standing over sensed | 3.64 | 2.25 | 3.90 | 3.56 | 5.70 |

## Fold-charge replica

The replica rows come from the whole channel's run. The charge that the mirror (xmrm) takes out of fold over 10 ns from an edge, less its DC, is given as a share of the capacitive fold charge of the same edge. The sensing capacitance is the charge through a 0 V probe in series with the dummy (xm2d) and the sense wires to vdd, gcfilt over the same window of the rising edge, divided by the step, and the sensed current is that capacitance at 20 mV/ns. The replica must remove at least 85 % of the fold charge at every corner and on both edges, the falling edge at ss_cold being the case that checks the standing current, and the diode's standing current (xmrd) must be at least 3 times the sensed current at tt.

The 40 runs took 9.3 minutes, 2 at a time on one ngspice thread each.

## Failures

None.
