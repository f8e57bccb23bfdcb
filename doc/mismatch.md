# Mismatch of the baseline, the settling residual, the gain and the levels

This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not edited by hand. It was generated on commit 44fc8d5.

The pole-zero cancellation, the level chain from the preamplifier to the comparator input and the gain rest on matching, so the settling, channel and pulse benches are run over 16 fixed-seed mismatch samples at tt, ss_hot and ff_cold. The preamplifier core is its merged extracted netlist and the other blocks are schematics.

Mismatch is switched on outside signoff by loading each kit library's mismatch section (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by `.option seed=N`, which draws every device's own `agauss` offsets. These are the same libraries and seeds that signoff uses for its own samples. `signoff sim` serves only for the settling bench, because it samples only the rows that ask for samples and no row samples the channel, the pulse or the levels bench, so every bench runs here through the kit.

The baseline is the comparator input's level before the first hit (`baseline_mv` of the channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as a share of its peak (`residual_pct` of the settling bench). The gains at the comparator input are the channel bench's three hits (`out_gain_mv_fc`), and the gain at the shaper output and the peaking time are the pulse bench's (`gain_mv_fc`, `peaking_ns`). Each figure is held to the specification's row named beside its limit, and every sample outside it is listed under Failures.

The levels bench runs over the same seeds at ss_hot and ff_hot. Each of its margins is the distance of a node to the edge of its window, idle and at the 16 fC peak (`margin_mv`), and the window is named after the bench's vector (`margin_source_cascode` is source_cascode). A sample's figure is its least margin, held to the project's own levels row.

## Summary

| Corner | Figure | Samples | Mean | Sigma | Least | Greatest | Limit | Samples outside the limit |
|---|---|---|---|---|---|---|---|---|
| tt | Baseline at the comparator input (mV) | 16 of 16 | 143.16 | 9.42 | 128.28 (seed 12) | 159.01 (seed 1) | none |  |
| tt | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.230 | 0.141 | 0.018 (seed 5) | 0.558 (seed 2) | at most 2 (settling_mismatch) | 0 |
| tt | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 18.623 | 0.157 | 18.313 (seed 8) | 18.836 (seed 11) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 18.693 | 0.151 | 18.360 (seed 8) | 18.875 (seed 14) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 18.756 | 0.153 | 18.404 (seed 8) | 18.934 (seed 11) | 16 to 24 (function) | 0 |
| tt | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 21.775 | 0.181 | 21.369 (seed 8) | 22.017 (seed 4) | 16 to 24 (gain) | 0 |
| tt | Peaking time, 4 fC (ns) | 16 of 16 | 23.28 | 0.11 | 23.13 (seed 4) | 23.51 (seed 12) | 18.75 to 31.25 (peaking) | 0 |
| ss_hot | Baseline at the comparator input (mV) | 16 of 16 | 162.10 | 9.93 | 145.74 (seed 12) | 176.72 (seed 1) | none |  |
| ss_hot | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.555 | 0.270 | 0.168 (seed 9) | 1.086 (seed 2) | at most 2 (settling_mismatch) | 0 |
| ss_hot | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 16.300 | 0.138 | 16.061 (seed 8) | 16.515 (seed 11) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 16.368 | 0.128 | 16.095 (seed 8) | 16.527 (seed 13) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 16.395 | 0.129 | 16.099 (seed 8) | 16.559 (seed 13) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 19.349 | 0.154 | 19.002 (seed 8) | 19.535 (seed 4) | 16 to 24 (gain) | 0 |
| ss_hot | Peaking time, 4 fC (ns) | 16 of 16 | 27.93 | 0.10 | 27.82 (seed 8) | 28.13 (seed 12) | 18.75 to 31.25 (peaking) | 0 |
| ff_cold | Baseline at the comparator input (mV) | 16 of 16 | 131.58 | 9.01 | 117.81 (seed 12) | 148.11 (seed 1) | none |  |
| ff_cold | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.185 | 0.122 | 0.031 (seed 16) | 0.374 (seed 9) | at most 2 (settling_mismatch) | 0 |
| ff_cold | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 20.492 | 0.178 | 20.140 (seed 8) | 20.721 (seed 4) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 20.525 | 0.172 | 20.142 (seed 8) | 20.767 (seed 4) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 20.670 | 0.177 | 20.275 (seed 8) | 20.915 (seed 4) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 23.632 | 0.201 | 23.192 (seed 8) | 23.936 (seed 4) | 16 to 24 (gain) | 0 |
| ff_cold | Peaking time, 4 fC (ns) | 16 of 16 | 19.45 | 0.11 | 19.28 (seed 4) | 19.67 (seed 12) | 18.75 to 31.25 (peaking) | 0 |

## Without mismatch

| Corner | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| tt | 145.32 | 0.055 | 18.607 | 18.670 | 18.733 | 21.739 | 23.28 |
| ss_hot | 164.82 | 0.491 | 16.307 | 16.359 | 16.381 | 19.322 | 27.91 |
| ff_cold | 133.30 | 0.131 | 20.459 | 20.489 | 20.621 | 23.582 | 19.45 |

## Samples at tt

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 159.01 | 0.325 | 18.522 | 18.540 | 18.588 | 21.569 | 23.20 |
| 2 | 150.21 | 0.558 | 18.729 | 18.754 | 18.791 | 21.829 | 23.31 |
| 3 | 142.75 | 0.355 | 18.534 | 18.598 | 18.645 | 21.663 | 23.18 |
| 4 | 132.89 | 0.031 | 18.767 | 18.865 | 18.931 | 22.017 | 23.13 |
| 5 | 146.46 | 0.018 | 18.503 | 18.573 | 18.646 | 21.626 | 23.44 |
| 6 | 131.91 | 0.242 | 18.691 | 18.779 | 18.840 | 21.898 | 23.44 |
| 7 | 155.40 | 0.214 | 18.789 | 18.824 | 18.879 | 21.908 | 23.21 |
| 8 | 147.28 | 0.199 | 18.313 | 18.360 | 18.404 | 21.369 | 23.17 |
| 9 | 136.59 | 0.387 | 18.550 | 18.654 | 18.752 | 21.751 | 23.18 |
| 10 | 149.06 | 0.170 | 18.653 | 18.689 | 18.721 | 21.753 | 23.20 |
| 11 | 155.36 | 0.302 | 18.836 | 18.867 | 18.934 | 21.945 | 23.26 |
| 12 | 128.28 | 0.189 | 18.485 | 18.630 | 18.734 | 21.736 | 23.51 |
| 13 | 141.24 | 0.054 | 18.758 | 18.851 | 18.920 | 21.951 | 23.41 |
| 14 | 144.40 | 0.293 | 18.830 | 18.875 | 18.922 | 21.975 | 23.33 |
| 15 | 138.59 | 0.183 | 18.410 | 18.511 | 18.583 | 21.562 | 23.24 |
| 16 | 131.13 | 0.151 | 18.592 | 18.722 | 18.808 | 21.841 | 23.32 |

## Samples at ss_hot

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 176.72 | 0.207 | 16.227 | 16.245 | 16.250 | 19.167 | 27.89 |
| 2 | 170.08 | 1.086 | 16.363 | 16.401 | 16.401 | 19.360 | 27.95 |
| 3 | 161.44 | 0.190 | 16.230 | 16.298 | 16.323 | 19.261 | 27.88 |
| 4 | 150.17 | 0.573 | 16.357 | 16.476 | 16.523 | 19.535 | 27.85 |
| 5 | 163.32 | 0.571 | 16.210 | 16.281 | 16.311 | 19.237 | 28.04 |
| 6 | 151.11 | 0.788 | 16.330 | 16.430 | 16.468 | 19.452 | 28.08 |
| 7 | 176.06 | 0.331 | 16.498 | 16.518 | 16.534 | 19.488 | 27.85 |
| 8 | 166.80 | 0.324 | 16.061 | 16.095 | 16.099 | 19.002 | 27.82 |
| 9 | 155.48 | 0.168 | 16.243 | 16.347 | 16.402 | 19.344 | 27.83 |
| 10 | 169.56 | 0.702 | 16.340 | 16.368 | 16.366 | 19.320 | 27.84 |
| 11 | 175.74 | 0.826 | 16.515 | 16.524 | 16.530 | 19.493 | 27.84 |
| 12 | 145.74 | 0.737 | 16.135 | 16.275 | 16.340 | 19.304 | 28.13 |
| 13 | 160.58 | 0.503 | 16.443 | 16.527 | 16.559 | 19.526 | 28.04 |
| 14 | 162.90 | 0.809 | 16.477 | 16.524 | 16.532 | 19.522 | 27.95 |
| 15 | 157.77 | 0.368 | 16.135 | 16.222 | 16.259 | 19.178 | 27.87 |
| 16 | 150.07 | 0.702 | 16.238 | 16.360 | 16.413 | 19.387 | 27.98 |

## Samples at ff_cold

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 148.11 | 0.338 | 20.375 | 20.387 | 20.491 | 23.428 | 19.36 |
| 2 | 137.99 | 0.347 | 20.600 | 20.598 | 20.739 | 23.708 | 19.49 |
| 3 | 131.53 | 0.360 | 20.411 | 20.444 | 20.586 | 23.537 | 19.32 |
| 4 | 122.82 | 0.062 | 20.721 | 20.767 | 20.915 | 23.936 | 19.28 |
| 5 | 136.50 | 0.079 | 20.327 | 20.361 | 20.498 | 23.430 | 19.60 |
| 6 | 120.38 | 0.093 | 20.570 | 20.604 | 20.777 | 23.761 | 19.59 |
| 7 | 142.23 | 0.258 | 20.662 | 20.680 | 20.808 | 23.785 | 19.38 |
| 8 | 135.01 | 0.240 | 20.140 | 20.142 | 20.275 | 23.192 | 19.34 |
| 9 | 124.96 | 0.374 | 20.383 | 20.456 | 20.623 | 23.576 | 19.37 |
| 10 | 136.65 | 0.036 | 20.534 | 20.541 | 20.661 | 23.632 | 19.38 |
| 11 | 142.49 | 0.157 | 20.696 | 20.701 | 20.826 | 23.797 | 19.45 |
| 12 | 117.81 | 0.069 | 20.353 | 20.428 | 20.582 | 23.546 | 19.67 |
| 13 | 129.39 | 0.140 | 20.645 | 20.707 | 20.879 | 23.836 | 19.56 |
| 14 | 133.19 | 0.141 | 20.713 | 20.699 | 20.844 | 23.842 | 19.50 |
| 15 | 126.72 | 0.229 | 20.250 | 20.323 | 20.477 | 23.402 | 19.39 |
| 16 | 119.59 | 0.031 | 20.500 | 20.568 | 20.734 | 23.709 | 19.46 |

## Level margins

| Corner | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Seed | Window | Without mismatch (mV) | Limit (mV) | Samples outside the limit |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 16 of 16 | 10.50 | 4.37 | 2.79 | 4 | source_cascode | 11.95 (source_cascode) | at least 0 (levels) | 0 |
| ff_hot | 16 of 16 | 2.52 | 5.67 | -9.98 | 11 | lowpass1_low | 2.48 (lowpass1_low) | at least 0 (levels) | 5 |

### Least level margin of each sample at ss_hot

| Seed | Least margin (mV) | Window |
|---|---|---|
| without mismatch | 11.95 | source_cascode |
| 1 | 8.72 | source_cascode |
| 2 | 13.53 | source_cascode |
| 3 | 4.85 | source_cascode |
| 4 | 2.79 | source_cascode |
| 5 | 15.25 | source_cascode |
| 6 | 13.37 | source_cascode |
| 7 | 7.65 | source_cascode |
| 8 | 6.84 | source_cascode |
| 9 | 10.93 | source_cascode |
| 10 | 10.06 | source_cascode |
| 11 | 15.85 | source_cascode |
| 12 | 19.78 | source_cascode |
| 13 | 9.31 | source_cascode |
| 14 | 12.10 | source_cascode |
| 15 | 7.32 | source_cascode |
| 16 | 9.57 | source_cascode |

### Least level margin of each sample at ff_hot

| Seed | Least margin (mV) | Window |
|---|---|---|
| without mismatch | 2.48 | lowpass1_low |
| 1 | -0.77 | lowpass1_low |
| 2 | 3.78 | lowpass1_low |
| 3 | 3.75 | lowpass1_low |
| 4 | 11.13 | lowpass1_low |
| 5 | -2.15 | lowpass1_low |
| 6 | 5.19 | lowpass1_low |
| 7 | -6.23 | lowpass1_low |
| 8 | 5.27 | lowpass1_low |
| 9 | 7.31 | lowpass1_low |
| 10 | 0.29 | lowpass1_low |
| 11 | -9.98 | lowpass1_low |
| 12 | 4.86 | lowpass1_low |
| 13 | 4.08 | lowpass1_low |
| 14 | -2.49 | lowpass1_low |
| 15 | 7.81 | lowpass1_low |
| 16 | 8.53 | lowpass1_low |

## Failures

- ff_hot seed 1: least level margin -0.77 mV at lowpass1_low against at least 0 (row levels)
- ff_hot seed 5: least level margin -2.15 mV at lowpass1_low against at least 0 (row levels)
- ff_hot seed 7: least level margin -6.23 mV at lowpass1_low against at least 0 (row levels)
- ff_hot seed 11: least level margin -9.98 mV at lowpass1_low against at least 0 (row levels)
- ff_hot seed 14: least level margin -2.49 mV at lowpass1_low against at least 0 (row levels)
