# Supply-step budget

This file is written by `python3 -m opal_strip.supply_budget` (`make supply-budget`) and is not edited by hand. It was generated on commit ec9d074.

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
| whole | 3.68 | 4.32 | 7.98 | 3.74 | 4.02 |
| gate | 3.53 | 3.41 | 7.36 | 4.32 | 3.85 |
| source | 5.07 | 5.19 | 5.60 | 6.14 | 4.54 |
| fold | 3.52 | 5.23 | 9.71 | 3.97 | 2.83 |
| replica | 23.25 | 22.81 | 28.42 | 25.63 | 23.62 |
| bias | 3.68 | 4.33 | 7.99 | 3.90 | 4.03 |
| output | 1.62 | 1.54 | 2.18 | 1.67 | 1.73 |
| floor | 2.12 | 1.84 | 2.85 | 3.22 | 1.84 |

## Share of each mechanism

Each share is the whole channel's shift less the shift with that mechanism ideal, taken one at a time, so the shares need not add up. The fold share is what an ideal replica gains over the drawn one, and a negative replica share is the shift that the replica saves.

| Mechanism (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gate | 0.15 | 0.91 | 0.62 | -0.57 | 0.17 |
| source | -1.39 | -0.87 | 2.38 | -2.40 | -0.52 |
| fold | 0.16 | -0.91 | -1.73 | -0.23 | 1.19 |
| replica | -19.58 | -18.49 | -20.44 | -21.89 | -19.60 |
| bias | 0.00 | -0.01 | -0.01 | -0.15 | -0.01 |

## Input branch and fold charge

The branch figures are the change of the source cascode's channel current 20 ns and 400 ns after an edge against its level before it, for the edge with the larger change, referred to a rising supply (positive means more current). The fold charge is read in the whole channel through a 0 V probe in series with xm2c's drain and the fold wires to src, vdd, gcfilt, less its DC, over 10 ns from the rising edge. The channel part is the change of the cascode's channel current over the same window, and the rest is capacitive. The fold copy removes the capacitive part, divided by the supply step, as a capacitance.

| Whole channel | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| branch after 20 ns (µA) | 0.65 | 0.78 | 1.41 | 0.64 | 0.62 |
| branch after 400 ns (µA) | 1.43 | 1.44 | 3.87 | 1.43 | 1.54 |
| src lag after 20 ns (% of the step) | 1.45 | 1.59 | 3.67 | 1.11 | 1.38 |
| fold charge, probe (fC) | 33.26 | 35.51 | 45.40 | 31.65 | 31.51 |
| fold charge, channel (fC) | 4.02 | 5.60 | 13.63 | 3.44 | 3.54 |
| fold charge, capacitive (fC) | 29.24 | 29.91 | 31.77 | 28.21 | 27.96 |
| falling edge, probe (fC) | 33.65 | 35.72 | 47.27 | 32.53 | 32.46 |
| fold capacitance (pF) | 1.462 | 1.496 | 1.589 | 1.411 | 1.398 |
| removed, rising edge (%) | 103.3 | 108.1 | 98.4 | 102.8 | 100.6 |
| removed, falling edge (%) | 105.1 | 109.9 | 99.7 | 103.3 | 101.0 |
| sensing capacitance (pF) | 1.312 | 1.380 | 1.360 | 1.250 | 1.238 |
| diode standing current (µA) | 101.3 | 67.6 | 114.1 | 93.6 | 148.5 |
| sensed at 20 mV/ns (µA) | 26.2 | 27.6 | 27.2 | 25.0 | 24.8 |
| standing over sensed | 3.86 | 2.45 | 4.19 | 3.75 | 6.00 |

## Fold-charge replica

The replica rows come from the whole channel's run. The charge that the mirror (xmrm) takes out of fold over 10 ns from an edge, less its DC, is given as a share of the capacitive fold charge of the same edge. The sensing capacitance is the charge through a 0 V probe in series with the dummy (xm2d) and the sense wires to vdd, gcfilt over the same window of the rising edge, divided by the step, and the sensed current is that capacitance at 20 mV/ns. The replica must remove at least 85 % of the fold charge at every corner and on both edges, the falling edge at ss_cold being the case that checks the standing current, and the diode's standing current (xmrd) must be at least 3 times the sensed current at tt.

The 40 runs took 7.1 minutes, 2 at a time on one ngspice thread each.

## Failures

None.
