# Supply-step budget

This file is written by `python3 -m opal_strip.supply_budget --schematic` and is not edited by hand. It was generated on commit 2e54927.

Each figure is the supply bench's shaper-output shift (shift_mv, against the specification's 5 mV) on the preamplifier core's schematic and the other blocks' schematics. The whole channel is run as the bench stands. In every other copy one mechanism is made ideal in a diagnostic copy of the cells written into the run folder, never into the cells, and the remaining shift is what the other mechanisms leave.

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
| whole | 7.46 | 7.41 | 14.91 | 7.29 | 7.87 |
| gate | 6.43 | 6.04 | 14.20 | 6.39 | 7.03 |
| source | 5.97 | 5.94 | 9.76 | 5.86 | 6.45 |
| fold | 6.03 | 6.57 | 14.75 | 5.33 | 6.11 |
| replica | 15.77 | 15.52 | 22.80 | 16.45 | 16.08 |
| bias | 7.48 | 7.44 | 14.93 | 7.30 | 7.88 |
| output | 1.76 | 1.60 | 3.19 | 1.87 | 2.41 |
| floor | 2.93 | 2.91 | 7.86 | 2.74 | 3.51 |

## Share of each mechanism

Each share is the whole channel's shift less the shift with that mechanism ideal, taken one at a time, so the shares need not add up. The fold share is what an ideal replica gains over the drawn one, and a negative replica share is the shift that the replica saves.

| Mechanism (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gate | 1.03 | 1.37 | 0.71 | 0.90 | 0.85 |
| source | 1.49 | 1.47 | 5.15 | 1.43 | 1.42 |
| fold | 1.43 | 0.84 | 0.15 | 1.96 | 1.76 |
| replica | -8.31 | -8.11 | -7.89 | -9.16 | -8.20 |
| bias | -0.02 | -0.03 | -0.02 | -0.01 | -0.00 |

## Input branch and fold charge

The branch figures are the change of the source cascode's channel current 20 ns and 400 ns after an edge against its level before it, for the edge with the larger change, referred to a rising supply (positive means more current). The fold charge is read in the whole channel through a 0 V probe in series with xm2c's drain and the fold wires to src, vdd, gcfilt, less its DC, over 10 ns from the rising edge. The channel part is the change of the cascode's channel current over the same window, and the rest is capacitive. The fold copy removes the capacitive part, divided by the supply step, as a capacitance.

| Whole channel | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| branch after 20 ns (µA) | 1.19 | 1.18 | 2.16 | 1.11 | 1.14 |
| branch after 400 ns (µA) | 7.68 | 7.22 | 10.46 | 6.28 | 6.71 |
| src lag after 20 ns (% of the step) | 2.36 | 2.33 | 6.10 | 1.91 | 2.42 |
| fold charge, probe (fC) | 72.96 | 70.90 | 95.08 | 62.09 | 66.16 |
| fold charge, channel (fC) | 52.27 | 49.44 | 71.57 | 42.87 | 46.08 |
| fold charge, capacitive (fC) | 20.69 | 21.45 | 23.52 | 19.21 | 20.08 |
| falling edge, probe (fC) | -3.29 | 0.09 | 4.87 | 2.40 | 2.83 |
| fold capacitance (pF) | 1.035 | 1.073 | 1.176 | 0.961 | 1.004 |
| removed, rising edge (%) | 96.7 | 95.8 | 89.3 | 96.5 | 94.8 |
| removed, falling edge (%) | 87.4 | 86.7 | 77.7 | 89.1 | 84.9 |
| sensing capacitance (pF) | 0.915 | 0.948 | 0.952 | 0.854 | 0.876 |
| diode standing current (µA) | 54.7 | 35.3 | 61.0 | 50.7 | 81.6 |
| sensed at 20 mV/ns (µA) | 18.3 | 19.0 | 19.0 | 17.1 | 17.5 |
| standing over sensed | 2.99 | 1.86 | 3.20 | 2.97 | 4.66 |

## Fold-charge replica

The replica rows come from the whole channel's run. The charge that the mirror (xmrm) takes out of fold over 10 ns from an edge, less its DC, is given as a share of the capacitive fold charge of the same edge. The sensing capacitance is the charge through a 0 V probe in series with the dummy (xm2d) and the sense wires to vdd, gcfilt over the same window of the rising edge, divided by the step, and the sensed current is that capacitance at 20 mV/ns. The replica must remove at least 85 % of the fold charge at every corner and on both edges, the falling edge at ss_cold being the case that checks the standing current, and the diode's standing current (xmrd) must be at least 3 times the sensed current at tt.

The 40 runs took 9.4 minutes, 2 at a time on one ngspice thread each.

## Failures

None.
