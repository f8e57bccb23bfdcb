# Mismatch of the baseline, the settling residual and the gain

This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not edited by hand. It was generated on commit 43d99bf.

The pole-zero cancellation, the level chain from the preamplifier to the comparator input and the gain rest on matching, so the settling, channel and pulse benches are run over 16 fixed-seed mismatch samples at tt, ss_hot and ff_cold. The preamplifier core is its merged extracted netlist and the other blocks are schematics.

Mismatch is switched on outside signoff by loading each kit library's mismatch section (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by `.option seed=N`, which draws every device's own `agauss` offsets. These are the same libraries and seeds that signoff uses for its own samples. `signoff sim` serves only for the settling bench, because it samples only the rows that ask for samples and no row samples the channel or the pulse bench, so every bench runs here through the kit.

The baseline is the comparator input's level before the first hit (`baseline_mv` of the channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as a share of its peak (`residual_pct` of the settling bench). The gains at the comparator input are the channel bench's three hits (`out_gain_mv_fc`), and the gain at the shaper output and the peaking time are the pulse bench's (`gain_mv_fc`, `peaking_ns`). Each figure is held to the specification's row named beside its limit, and every sample outside it is listed under Failures.

## Summary

| Corner | Figure | Samples | Mean | Sigma | Least | Greatest | Limit | Samples outside the limit |
|---|---|---|---|---|---|---|---|---|
| tt | Baseline at the comparator input (mV) | 16 of 16 | 146.45 | 9.41 | 131.61 (seed 12) | 162.16 (seed 1) | none |  |
| tt | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.227 | 0.139 | 0.020 (seed 5) | 0.556 (seed 2) | at most 2 (settling_mismatch) | 0 |
| tt | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 18.678 | 0.155 | 18.356 (seed 8) | 18.877 (seed 11) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 18.715 | 0.151 | 18.375 (seed 8) | 18.893 (seed 4) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 18.751 | 0.152 | 18.400 (seed 8) | 18.928 (seed 4) | 16 to 24 (function) | 0 |
| tt | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 21.791 | 0.180 | 21.381 (seed 8) | 22.032 (seed 4) | 16 to 24 (gain) | 0 |
| tt | Peaking time, 4 fC (ns) | 16 of 16 | 23.22 | 0.11 | 23.07 (seed 4) | 23.44 (seed 12) | 18.75 to 31.25 (peaking) | 0 |
| ss_hot | Baseline at the comparator input (mV) | 16 of 16 | 165.28 | 9.93 | 148.96 (seed 12) | 179.76 (seed 1) | none |  |
| ss_hot | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.542 | 0.261 | 0.164 (seed 9) | 1.056 (seed 2) | at most 2 (settling_mismatch) | 0 |
| ss_hot | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 16.344 | 0.133 | 16.091 (seed 8) | 16.543 (seed 11) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 16.386 | 0.128 | 16.106 (seed 8) | 16.550 (seed 13) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 16.383 | 0.129 | 16.081 (seed 8) | 16.552 (seed 13) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 19.360 | 0.154 | 19.008 (seed 8) | 19.546 (seed 4) | 16 to 24 (gain) | 0 |
| ss_hot | Peaking time, 4 fC (ns) | 16 of 16 | 27.87 | 0.10 | 27.75 (seed 9) | 28.05 (seed 12) | 18.75 to 31.25 (peaking) | 0 |
| ff_cold | Baseline at the comparator input (mV) | 16 of 16 | 134.88 | 9.00 | 121.15 (seed 12) | 151.26 (seed 1) | none |  |
| ff_cold | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.184 | 0.121 | 0.035 (seed 16) | 0.370 (seed 9) | at most 2 (settling_mismatch) | 0 |
| ff_cold | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 20.539 | 0.175 | 20.177 (seed 8) | 20.769 (seed 4) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 20.540 | 0.171 | 20.159 (seed 8) | 20.782 (seed 4) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 20.655 | 0.176 | 20.259 (seed 8) | 20.905 (seed 4) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 23.640 | 0.201 | 23.194 (seed 8) | 23.942 (seed 4) | 16 to 24 (gain) | 0 |
| ff_cold | Peaking time, 4 fC (ns) | 16 of 16 | 19.41 | 0.11 | 19.25 (seed 4) | 19.63 (seed 12) | 18.75 to 31.25 (peaking) | 0 |

## Without mismatch

| Corner | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| tt | 148.58 | 0.053 | 18.661 | 18.689 | 18.726 | 21.755 | 23.21 |
| ss_hot | 167.97 | 0.480 | 16.348 | 16.376 | 16.370 | 19.333 | 27.85 |
| ff_cold | 136.56 | 0.128 | 20.502 | 20.499 | 20.606 | 23.588 | 19.41 |

## Samples at tt

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 162.16 | 0.320 | 18.564 | 18.562 | 18.581 | 21.580 | 23.15 |
| 2 | 153.73 | 0.556 | 18.776 | 18.773 | 18.787 | 21.842 | 23.25 |
| 3 | 145.89 | 0.350 | 18.591 | 18.621 | 18.638 | 21.680 | 23.11 |
| 4 | 136.20 | 0.032 | 18.832 | 18.893 | 18.928 | 22.032 | 23.07 |
| 5 | 149.74 | 0.020 | 18.561 | 18.596 | 18.645 | 21.645 | 23.37 |
| 6 | 135.30 | 0.241 | 18.743 | 18.807 | 18.833 | 21.913 | 23.38 |
| 7 | 158.63 | 0.209 | 18.837 | 18.841 | 18.877 | 21.923 | 23.15 |
| 8 | 150.43 | 0.196 | 18.356 | 18.375 | 18.400 | 21.381 | 23.11 |
| 9 | 139.71 | 0.381 | 18.623 | 18.684 | 18.753 | 21.774 | 23.11 |
| 10 | 152.41 | 0.171 | 18.695 | 18.706 | 18.711 | 21.764 | 23.15 |
| 11 | 158.79 | 0.301 | 18.877 | 18.884 | 18.921 | 21.957 | 23.21 |
| 12 | 131.61 | 0.188 | 18.561 | 18.653 | 18.734 | 21.756 | 23.44 |
| 13 | 144.56 | 0.051 | 18.828 | 18.880 | 18.914 | 21.975 | 23.32 |
| 14 | 147.84 | 0.290 | 18.872 | 18.886 | 18.913 | 21.985 | 23.28 |
| 15 | 141.78 | 0.179 | 18.473 | 18.538 | 18.583 | 21.588 | 23.15 |
| 16 | 134.47 | 0.151 | 18.666 | 18.746 | 18.805 | 21.861 | 23.24 |

## Samples at ss_hot

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 179.76 | 0.205 | 16.257 | 16.257 | 16.238 | 19.175 | 27.84 |
| 2 | 173.49 | 1.056 | 16.396 | 16.413 | 16.386 | 19.367 | 27.91 |
| 3 | 164.47 | 0.191 | 16.275 | 16.316 | 16.316 | 19.274 | 27.81 |
| 4 | 153.36 | 0.559 | 16.414 | 16.499 | 16.516 | 19.546 | 27.79 |
| 5 | 166.49 | 0.558 | 16.257 | 16.300 | 16.302 | 19.251 | 27.97 |
| 6 | 154.40 | 0.766 | 16.378 | 16.452 | 16.458 | 19.462 | 28.03 |
| 7 | 179.18 | 0.328 | 16.532 | 16.531 | 16.519 | 19.498 | 27.79 |
| 8 | 169.84 | 0.316 | 16.091 | 16.106 | 16.081 | 19.008 | 27.78 |
| 9 | 158.48 | 0.164 | 16.302 | 16.373 | 16.389 | 19.362 | 27.75 |
| 10 | 172.81 | 0.683 | 16.370 | 16.379 | 16.354 | 19.325 | 27.80 |
| 11 | 179.06 | 0.802 | 16.543 | 16.534 | 16.515 | 19.500 | 27.80 |
| 12 | 148.96 | 0.716 | 16.200 | 16.302 | 16.333 | 19.319 | 28.05 |
| 13 | 163.78 | 0.493 | 16.496 | 16.550 | 16.552 | 19.543 | 27.97 |
| 14 | 166.23 | 0.782 | 16.508 | 16.536 | 16.516 | 19.527 | 27.91 |
| 15 | 160.85 | 0.363 | 16.191 | 16.245 | 16.256 | 19.196 | 27.79 |
| 16 | 153.29 | 0.685 | 16.298 | 16.386 | 16.405 | 19.402 | 27.90 |

## Samples at ff_cold

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 151.26 | 0.334 | 20.407 | 20.389 | 20.477 | 23.431 | 19.33 |
| 2 | 141.49 | 0.351 | 20.638 | 20.612 | 20.726 | 23.715 | 19.46 |
| 3 | 134.68 | 0.356 | 20.455 | 20.455 | 20.569 | 23.544 | 19.28 |
| 4 | 126.15 | 0.059 | 20.769 | 20.782 | 20.905 | 23.942 | 19.25 |
| 5 | 139.77 | 0.075 | 20.373 | 20.378 | 20.487 | 23.439 | 19.56 |
| 6 | 123.77 | 0.096 | 20.622 | 20.621 | 20.763 | 23.769 | 19.55 |
| 7 | 145.46 | 0.253 | 20.702 | 20.687 | 20.793 | 23.791 | 19.35 |
| 8 | 138.17 | 0.237 | 20.177 | 20.159 | 20.259 | 23.194 | 19.31 |
| 9 | 128.09 | 0.370 | 20.445 | 20.463 | 20.603 | 23.589 | 19.32 |
| 10 | 139.98 | 0.039 | 20.565 | 20.552 | 20.651 | 23.634 | 19.36 |
| 11 | 145.90 | 0.160 | 20.727 | 20.706 | 20.805 | 23.800 | 19.42 |
| 12 | 121.15 | 0.072 | 20.413 | 20.448 | 20.571 | 23.556 | 19.63 |
| 13 | 132.70 | 0.136 | 20.707 | 20.731 | 20.863 | 23.852 | 19.51 |
| 14 | 136.62 | 0.142 | 20.745 | 20.711 | 20.826 | 23.844 | 19.47 |
| 15 | 129.90 | 0.226 | 20.315 | 20.349 | 20.477 | 23.419 | 19.35 |
| 16 | 122.93 | 0.035 | 20.559 | 20.592 | 20.710 | 23.719 | 19.43 |

## Failures

None.
