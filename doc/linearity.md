# Linearity from 0 to 16 fC

This file is written by `python3 -m opal_strip.linearity_long` (`make linearity-long`) and is not edited by hand, and so is doc/linearity.png. It was generated on commit f4d0cb1.

The long linearity bench puts 16 hits of 1, 2, ... 16 fC into the strip, 2 µs apart and in rising order, in one transient at each of the five corners. The preamplifier core is its merged extracted netlist and the other blocks are schematics. The runs are outside signoff, through the kit's corner models, with the bench frame of the signoff benches.

Each hit is measured at the shaper output against the mean level over the 500 ns before it (as the signoff benches do), so the slow drift that the preamplifier's long decay leaves on the baseline does not enter its amplitude. The spacing of 2 µs comes from a run of one 16 fC hit, given in the design note Spacing and step of the long linearity bench, which also gives the reason for its 0.5 ns maximum step. The residual is the largest distance from the hit's baseline between 175 ns and 1 µs after it, as a share of its peak (at most 2 % by the specification). The tail is the mean level over the 100 ns before the next hit (or the end of the run) against the hit's baseline, as a share of its peak.

The INL is the definition of the linearity row: the least-squares line through the 16 points with its own offset (not forced through the origin), and the largest distance of a point from it as a share of the line's value at 16 fC (at most 2 % by the specification). The 0 fC end of the range is the baseline itself, so it is not a hit, and the offset of the line shows how far the line passes from the origin. The gain of a step is that hit's peak over its charge.

## Summary

| Corner | Gain at 1 fC (mV/fC) | Gain at 16 fC (mV/fC) | Slope of the line (mV/fC) | Offset of the line (mV) | INL (%) | Largest deviation (%) | at (fC) | Worst residual (%) | Largest tail (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 21.659 | 21.651 | 21.661 | 0.216 | 0.108 | -0.108 | 16 | 0.112 | -0.0994 |
| ss_cold | 19.772 | 19.598 | 19.580 | 0.577 | 0.123 | -0.123 | 1 | 0.218 | -0.1017 |
| ss_hot | 19.284 | 19.216 | 19.220 | 0.330 | 0.124 | -0.124 | 16 | 0.526 | -0.3236 |
| ff_cold | 23.446 | 23.551 | 23.564 | -0.171 | 0.014 | +0.014 | 1 | 0.165 | -0.0275 |
| ff_hot | 21.803 | 22.118 | 22.270 | 0.076 | 0.705 | -0.705 | 16 | 0.147 | -0.0375 |

## Gain of every step (mV/fC)

| Charge (fC) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | 21.659 | 19.772 | 19.284 | 23.446 | 21.803 |
| 2 | 21.681 | 19.761 | 19.293 | 23.477 | 21.956 |
| 3 | 21.696 | 19.747 | 19.296 | 23.498 | 22.078 |
| 4 | 21.705 | 19.733 | 19.297 | 23.513 | 22.172 |
| 5 | 21.710 | 19.719 | 19.295 | 23.525 | 22.245 |
| 6 | 21.713 | 19.706 | 19.292 | 23.533 | 22.300 |
| 7 | 21.712 | 19.692 | 19.288 | 23.539 | 22.340 |
| 8 | 21.710 | 19.679 | 19.284 | 23.543 | 22.368 |
| 9 | 21.707 | 19.667 | 19.278 | 23.546 | 22.383 |
| 10 | 21.702 | 19.655 | 19.271 | 23.549 | 22.387 |
| 11 | 21.696 | 19.644 | 19.265 | 23.551 | 22.379 |
| 12 | 21.689 | 19.633 | 19.257 | 23.551 | 22.359 |
| 13 | 21.680 | 19.624 | 19.248 | 23.552 | 22.327 |
| 14 | 21.673 | 19.614 | 19.239 | 23.552 | 22.278 |
| 15 | 21.662 | 19.606 | 19.228 | 23.552 | 22.208 |
| 16 | 21.651 | 19.598 | 19.216 | 23.551 | 22.118 |

## Deviation from the line (% of full scale)

![INL at every corner](linearity.png)

| Charge (fC) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | -0.0630 | -0.1226 | -0.0861 | 0.0141 | -0.1523 |
| 2 | -0.0507 | -0.0685 | -0.0591 | -0.0011 | -0.1972 |
| 3 | -0.0323 | -0.0246 | -0.0322 | -0.0073 | -0.1831 |
| 4 | -0.0116 | 0.0104 | -0.0067 | -0.0085 | -0.1306 |
| 5 | 0.0087 | 0.0366 | 0.0155 | -0.0067 | -0.0562 |
| 6 | 0.0273 | 0.0561 | 0.0345 | -0.0044 | 0.0296 |
| 7 | 0.0417 | 0.0657 | 0.0492 | -0.0007 | 0.1169 |
| 8 | 0.0512 | 0.0682 | 0.0592 | 0.0010 | 0.1978 |
| 9 | 0.0567 | 0.0648 | 0.0637 | 0.0027 | 0.2639 |
| 10 | 0.0561 | 0.0543 | 0.0616 | 0.0044 | 0.3069 |
| 11 | 0.0485 | 0.0380 | 0.0543 | 0.0070 | 0.3159 |
| 12 | 0.0335 | 0.0167 | 0.0388 | 0.0051 | 0.2793 |
| 13 | 0.0112 | -0.0038 | 0.0152 | 0.0052 | 0.1859 |
| 14 | -0.0137 | -0.0352 | -0.0187 | 0.0011 | 0.0098 |
| 15 | -0.0560 | -0.0612 | -0.0653 | -0.0022 | -0.2817 |
| 16 | -0.1077 | -0.0949 | -0.1240 | -0.0097 | -0.7048 |

## Residual from 175 ns to 1 µs after every hit (% of its peak)

| Charge (fC) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | 0.112 | 0.160 | 0.455 | 0.165 | 0.147 |
| 2 | 0.088 | 0.183 | 0.511 | 0.155 | 0.125 |
| 3 | 0.079 | 0.191 | 0.524 | 0.151 | 0.114 |
| 4 | 0.074 | 0.196 | 0.526 | 0.147 | 0.106 |
| 5 | 0.071 | 0.200 | 0.526 | 0.145 | 0.100 |
| 6 | 0.068 | 0.203 | 0.524 | 0.143 | 0.095 |
| 7 | 0.066 | 0.206 | 0.522 | 0.141 | 0.092 |
| 8 | 0.064 | 0.208 | 0.519 | 0.139 | 0.090 |
| 9 | 0.062 | 0.210 | 0.516 | 0.137 | 0.088 |
| 10 | 0.061 | 0.212 | 0.512 | 0.136 | 0.087 |
| 11 | 0.059 | 0.214 | 0.509 | 0.134 | 0.086 |
| 12 | 0.057 | 0.215 | 0.505 | 0.133 | 0.086 |
| 13 | 0.056 | 0.216 | 0.501 | 0.132 | 0.086 |
| 14 | 0.054 | 0.217 | 0.497 | 0.131 | 0.087 |
| 15 | 0.053 | 0.217 | 0.493 | 0.129 | 0.087 |
| 16 | 0.051 | 0.218 | 0.489 | 0.128 | 0.088 |

## Tail before the next hit (% of the hit's peak)

| Charge (fC) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | -0.0994 | -0.1017 | -0.3236 | -0.0275 | -0.0375 |
| 2 | -0.0245 | -0.0264 | -0.0907 | -0.0051 | -0.0074 |
| 3 | -0.0074 | -0.0083 | -0.0330 | -0.0006 | -0.0013 |
| 4 | -0.0020 | -0.0022 | -0.0128 | 0.0005 | 0.0003 |
| 5 | 0.0000 | 0.0001 | -0.0046 | 0.0008 | 0.0008 |
| 6 | 0.0006 | 0.0010 | -0.0011 | 0.0009 | 0.0008 |
| 7 | 0.0009 | 0.0014 | 0.0005 | 0.0008 | 0.0008 |
| 8 | 0.0009 | 0.0015 | 0.0012 | 0.0008 | 0.0007 |
| 9 | 0.0009 | 0.0016 | 0.0015 | 0.0007 | 0.0007 |
| 10 | 0.0009 | 0.0016 | 0.0016 | 0.0006 | 0.0006 |
| 11 | 0.0008 | 0.0015 | 0.0017 | 0.0006 | 0.0006 |
| 12 | 0.0008 | 0.0014 | 0.0017 | 0.0005 | 0.0005 |
| 13 | 0.0007 | 0.0014 | 0.0016 | 0.0005 | 0.0005 |
| 14 | 0.0007 | 0.0013 | 0.0015 | 0.0004 | 0.0004 |
| 15 | 0.0006 | 0.0013 | 0.0015 | 0.0004 | 0.0004 |
| 16 | 0.0006 | 0.0013 | 0.0014 | 0.0004 | 0.0003 |

## Failures

None.
