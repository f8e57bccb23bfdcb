# Fold-charge replica against its targets

The replica (a dummy of xm2c's fingers, xm2d, into the diode xmrd, mirrored by xmrm out of fold)
is measured in the supply budget's whole-channel run. A 0 V probe in series with the dummy's
drain gives its sensing capacitance, and the mirror's extra current over 10 ns after an edge is
the charge it takes out of fold, given as a share of the capacitive fold charge of the same edge.
The no-replica copy moves the mirror's drain to a node held at fold's level and draws the mirror's
idle current from fold by an ideal source, so the operating point is the same and only the sensed
charge is lost. The fold copy does the same and removes the measured fold charge ideally.

Figures from `python3 -m opal_strip.supply_budget --schematic FOLDER` on the schematic core,
commit 2e54927 (Supply-step budget, under Input branch and fold charge):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | target |
|---|---|---|---|---|---|---|
| removed, rising edge (%) | 96.7 | 95.8 | 89.3 | 96.5 | 94.8 | at least 85 |
| removed, falling edge (%) | 87.4 | 86.7 | 77.7 | 89.1 | 84.9 | at least 85 |
| fold capacitance (pF) | 1.035 | 1.073 | 1.176 | 0.961 | 1.004 | |
| sensing capacitance (pF) | 0.915 | 0.948 | 0.952 | 0.854 | 0.876 | |
| diode standing current (µA) | 54.7 | 35.3 | 61.0 | 50.7 | 81.6 | |
| standing over sensed at 20 mV/ns | 2.99 | 1.86 | 3.20 | 2.97 | 4.66 | at least 3 at tt |
| shaper shift, whole (mV) | 7.46 | 7.41 | 14.91 | 7.29 | 7.87 | at most 5 |
| shaper shift, no replica (mV) | 15.77 | 15.52 | 22.80 | 16.45 | 16.08 | |
| shaper shift, ideal fold charge (mV) | 6.03 | 6.57 | 14.75 | 5.33 | 6.11 | |

The replica saves 7.9 to 9.2 mV of shaper shift at every corner, and an ideal removal of the fold
charge would save 0.15 to 2.0 mV more. It misses its targets in three places. The standing current
is 2.99 times the sensed current at tt against 3, because the diode stands at 54.7 µA where its
comment gives 60 µA and the dummy senses 0.92 pF where 1 pF was assumed. At ss_cold the standing
current falls to 35.3 µA, 1.86 times the sensed current, yet the falling edge there still removes
86.7 %, since 19 µA does not turn the diode off. The falling edge misses at ss_hot (77.7 %) and
ff_hot (84.9 %) with the standing current at 3.2 and 4.7 times the sensed current, so those misses
are not the diode running out of current, and their cause was not traced here. The sensing
capacitance is 81 to 89 % of the fold capacitance that the probe measures.
