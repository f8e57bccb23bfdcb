# Supply-step budget

This file is written by `python3 -m opal_strip.supply_budget` (`make supply-budget`) and is not edited by hand. It was generated on commit 7677ea8 with uncommitted changes.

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
| whole | 4.86 | 6.08 | 8.15 | 4.36 | 4.77 |
| gate | 3.69 | 3.62 | 6.37 | 4.30 | 3.93 |
| source | 5.43 | 6.70 | 6.65 | 6.09 | 4.91 |
| fold | 4.62 | 6.84 | 9.92 | 4.42 | 3.60 |
| replica | 24.17 | 24.77 | 28.42 | 26.02 | 24.33 |
| bias | 4.86 | 6.09 | 8.18 | 4.42 | 4.78 |
| output | 2.09 | 2.19 | 2.34 | 1.94 | 2.05 |
| floor | 2.07 | 1.73 | 2.76 | 3.18 | 1.81 |

## Share of each mechanism

Each share is the whole channel's shift less the shift with that mechanism ideal, taken one at a time, so the shares need not add up. The fold share is what an ideal replica gains over the drawn one, and a negative replica share is the shift that the replica saves.

| Mechanism (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gate | 1.17 | 2.46 | 1.78 | 0.06 | 0.84 |
| source | -0.57 | -0.62 | 1.50 | -1.73 | -0.14 |
| fold | 0.24 | -0.76 | -1.76 | -0.06 | 1.16 |
| replica | -19.31 | -18.69 | -20.27 | -21.66 | -19.56 |
| bias | 0.00 | -0.01 | -0.03 | -0.05 | -0.01 |

## Input branch and fold charge

The branch figures are the change of the source cascode's channel current 20 ns and 400 ns after an edge against its level before it, for the edge with the larger change, referred to a rising supply (positive means more current). The fold charge is read in the whole channel through a 0 V probe in series with xm2c's drain and the fold wires to src, vdd, gcfilt, less its DC, over 10 ns from the rising edge. The channel part is the change of the cascode's channel current over the same window, and the rest is capacitive. The fold copy removes the capacitive part, divided by the supply step, as a capacitance.

| Whole channel | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| branch after 20 ns (µA) | 1.04 | 1.18 | 1.56 | 0.92 | 0.95 |
| branch after 400 ns (µA) | 7.05 | 7.71 | 9.79 | 5.32 | 6.35 |
| src lag after 20 ns (% of the step) | 1.45 | 1.57 | 2.84 | 1.13 | 1.36 |
| fold charge, probe (fC) | 73.47 | 78.22 | 94.67 | 60.86 | 67.38 |
| fold charge, channel (fC) | 44.54 | 49.34 | 64.37 | 32.86 | 39.71 |
| fold charge, capacitive (fC) | 28.92 | 28.88 | 30.30 | 28.00 | 27.67 |
| falling edge, probe (fC) | 6.86 | 5.24 | 4.47 | 13.31 | 9.87 |
| fold capacitance (pF) | 1.447 | 1.444 | 1.515 | 1.400 | 1.384 |
| removed, rising edge (%) | 112.7 | 119.0 | 113.6 | 109.8 | 109.5 |
| removed, falling edge (%) | 99.7 | 103.8 | 94.9 | 100.6 | 96.3 |
| sensing capacitance (pF) | 1.311 | 1.362 | 1.360 | 1.249 | 1.237 |
| diode standing current (µA) | 95.6 | 61.5 | 106.5 | 89.3 | 141.4 |
| sensed at 20 mV/ns (µA) | 26.2 | 27.2 | 27.2 | 25.0 | 24.7 |
| standing over sensed | 3.65 | 2.26 | 3.91 | 3.57 | 5.72 |

## Fold-charge replica

The replica rows come from the whole channel's run. The charge that the mirror (xmrm) takes out of fold over 10 ns from an edge, less its DC, is given as a share of the capacitive fold charge of the same edge. The sensing capacitance is the charge through a 0 V probe in series with the dummy (xm2d) and the sense wires to vdd, gcfilt over the same window of the rising edge, divided by the step, and the sensed current is that capacitance at 20 mV/ns. The replica must remove at least 85 % of the fold charge at every corner and on both edges, the falling edge at ss_cold being the case that checks the standing current, and the diode's standing current (xmrd) must be at least 3 times the sensed current at tt.

The 40 runs took 12.1 minutes, 2 at a time on one ngspice thread each.

## Failures

None.
