# Mismatch of the baseline, the settling residual, the gain and the levels

This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not edited by hand. It was generated on commit ec9d074.

The pole-zero cancellation, the level chain from the preamplifier to the comparator input and the gain rest on matching, so the settling, channel and pulse benches are run over 16 fixed-seed mismatch samples at tt, ss_hot and ff_cold. The preamplifier core is its merged extracted netlist and the other blocks are schematics.

Mismatch is switched on outside signoff by loading each kit library's mismatch section (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by `.option seed=N`, which draws every device's own `agauss` offsets. These are the same libraries and seeds that signoff uses for its own samples. `signoff sim` serves only for the settling bench, because it samples only the rows that ask for samples and no row samples the channel, the pulse or the levels bench, so every bench runs here through the kit.

The baseline is the comparator input's level before the first hit (`baseline_mv` of the channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as a share of its peak (`residual_pct` of the settling bench). The gains at the comparator input are the channel bench's three hits (`out_gain_mv_fc`), and the gain at the shaper output and the peaking time are the pulse bench's (`gain_mv_fc`, `peaking_ns`). Each figure is held to the specification's row named beside its limit, and every sample outside it is listed under Failures.

The levels bench runs over the same seeds at ss_hot and ff_hot. Each of its margins is the distance of a node to the edge of its window, idle and at the 16 fC peak (`margin_mv`), and the window is named after the bench's vector (`margin_source_cascode` is source_cascode). A sample's figure is its least margin, held to the project's own levels row.

## Summary

| Corner | Figure | Samples | Mean | Sigma | Least | Greatest | Limit | Samples outside the limit |
|---|---|---|---|---|---|---|---|---|
| tt | Baseline at the comparator input (mV) | 16 of 16 | 149.95 | 10.83 | 134.82 (seed 10) | 172.36 (seed 13) | none |  |
| tt | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.253 | 0.141 | 0.037 (seed 14) | 0.478 (seed 1) | at most 2 (settling_mismatch) | 0 |
| tt | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 17.933 | 0.151 | 17.676 (seed 11) | 18.174 (seed 8) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 17.971 | 0.148 | 17.735 (seed 9) | 18.200 (seed 8) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 18.024 | 0.147 | 17.802 (seed 11) | 18.248 (seed 8) | 16 to 24 (function) | 0 |
| tt | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 20.888 | 0.176 | 20.620 (seed 9) | 21.159 (seed 8) | 16 to 24 (gain) | 0 |
| tt | Peaking time, 4 fC (ns) | 16 of 16 | 24.78 | 0.17 | 24.50 (seed 3) | 25.04 (seed 11) | 18.75 to 31.25 (peaking) | 0 |
| ss_hot | Baseline at the comparator input (mV) | 16 of 16 | 160.91 | 11.63 | 143.96 (seed 10) | 185.38 (seed 13) | none |  |
| ss_hot | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.138 | 0.083 | 0.010 (seed 3) | 0.278 (seed 1) | at most 2 (settling_mismatch) | 0 |
| ss_hot | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 16.504 | 0.129 | 16.264 (seed 11) | 16.715 (seed 8) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 16.603 | 0.122 | 16.394 (seed 9) | 16.805 (seed 8) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 16.664 | 0.123 | 16.453 (seed 9) | 16.855 (seed 8) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 19.612 | 0.151 | 19.361 (seed 9) | 19.842 (seed 8) | 16 to 24 (gain) | 0 |
| ss_hot | Peaking time, 4 fC (ns) | 16 of 16 | 29.09 | 0.17 | 28.80 (seed 8) | 29.34 (seed 11) | 18.75 to 31.25 (peaking) | 0 |
| ff_cold | Baseline at the comparator input (mV) | 16 of 16 | 142.76 | 10.31 | 128.76 (seed 10) | 163.66 (seed 13) | none |  |
| ff_cold | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.265 | 0.151 | 0.029 (seed 14) | 0.493 (seed 1) | at most 2 (settling_mismatch) | 0 |
| ff_cold | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 19.324 | 0.178 | 19.032 (seed 11) | 19.611 (seed 3) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 19.283 | 0.174 | 19.010 (seed 11) | 19.564 (seed 3) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 19.306 | 0.173 | 19.034 (seed 11) | 19.587 (seed 3) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 22.149 | 0.202 | 21.846 (seed 11) | 22.471 (seed 3) | 16 to 24 (gain) | 0 |
| ff_cold | Peaking time, 4 fC (ns) | 16 of 16 | 20.87 | 0.16 | 20.61 (seed 3) | 21.11 (seed 11) | 18.75 to 31.25 (peaking) | 0 |

## Without mismatch

| Corner | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| tt | 153.28 | 0.174 | 17.967 | 17.987 | 18.038 | 20.901 | 24.78 |
| ss_hot | 164.25 | 0.036 | 16.557 | 16.635 | 16.682 | 19.627 | 29.08 |
| ff_cold | 146.11 | 0.194 | 19.344 | 19.296 | 19.316 | 22.155 | 20.88 |

## Samples at tt

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 167.27 | 0.478 | 17.857 | 17.866 | 17.914 | 20.737 | 24.72 |
| 2 | 156.96 | 0.179 | 17.937 | 17.954 | 17.997 | 20.850 | 24.72 |
| 3 | 148.77 | 0.142 | 18.156 | 18.187 | 18.240 | 21.145 | 24.50 |
| 4 | 146.82 | 0.051 | 18.023 | 18.058 | 18.105 | 21.002 | 24.59 |
| 5 | 163.12 | 0.403 | 17.868 | 17.876 | 17.925 | 20.757 | 24.97 |
| 6 | 138.54 | 0.450 | 17.789 | 17.863 | 17.925 | 20.785 | 24.93 |
| 7 | 150.10 | 0.228 | 17.980 | 17.999 | 18.036 | 20.919 | 24.69 |
| 8 | 150.62 | 0.056 | 18.174 | 18.200 | 18.248 | 21.159 | 24.50 |
| 9 | 147.36 | 0.146 | 17.697 | 17.735 | 17.802 | 20.620 | 24.83 |
| 10 | 134.82 | 0.257 | 17.871 | 17.966 | 18.028 | 20.905 | 24.84 |
| 11 | 137.90 | 0.352 | 17.676 | 17.745 | 17.802 | 20.639 | 25.04 |
| 12 | 151.32 | 0.348 | 17.817 | 17.847 | 17.894 | 20.732 | 24.94 |
| 13 | 172.36 | 0.361 | 18.012 | 18.012 | 18.068 | 20.912 | 24.88 |
| 14 | 152.53 | 0.037 | 17.907 | 17.927 | 17.987 | 20.832 | 24.75 |
| 15 | 143.54 | 0.273 | 18.084 | 18.150 | 18.226 | 21.109 | 24.58 |
| 16 | 137.16 | 0.284 | 18.082 | 18.145 | 18.194 | 21.110 | 24.95 |

## Samples at ss_hot

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 178.44 | 0.278 | 16.483 | 16.532 | 16.562 | 19.469 | 29.05 |
| 2 | 169.46 | 0.040 | 16.554 | 16.618 | 16.650 | 19.587 | 29.02 |
| 3 | 159.13 | 0.010 | 16.674 | 16.769 | 16.826 | 19.811 | 28.81 |
| 4 | 156.11 | 0.133 | 16.535 | 16.649 | 16.711 | 19.688 | 28.92 |
| 5 | 174.31 | 0.237 | 16.492 | 16.542 | 16.582 | 19.493 | 29.29 |
| 6 | 150.50 | 0.274 | 16.365 | 16.507 | 16.594 | 19.543 | 29.26 |
| 7 | 161.12 | 0.076 | 16.547 | 16.632 | 16.672 | 19.635 | 29.01 |
| 8 | 162.34 | 0.147 | 16.715 | 16.805 | 16.855 | 19.842 | 28.80 |
| 9 | 159.00 | 0.011 | 16.296 | 16.394 | 16.453 | 19.361 | 29.13 |
| 10 | 143.96 | 0.095 | 16.384 | 16.561 | 16.675 | 19.637 | 29.15 |
| 11 | 148.35 | 0.184 | 16.264 | 16.404 | 16.489 | 19.418 | 29.34 |
| 12 | 162.97 | 0.179 | 16.436 | 16.515 | 16.562 | 19.488 | 29.24 |
| 13 | 185.38 | 0.186 | 16.630 | 16.666 | 16.705 | 19.626 | 29.22 |
| 14 | 164.10 | 0.120 | 16.501 | 16.579 | 16.627 | 19.558 | 29.05 |
| 15 | 152.93 | 0.106 | 16.598 | 16.735 | 16.828 | 19.798 | 28.90 |
| 16 | 146.52 | 0.124 | 16.591 | 16.740 | 16.823 | 19.830 | 29.26 |

## Samples at ff_cold

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 159.69 | 0.493 | 19.209 | 19.160 | 19.180 | 21.983 | 20.81 |
| 2 | 148.29 | 0.198 | 19.297 | 19.250 | 19.270 | 22.097 | 20.83 |
| 3 | 142.23 | 0.161 | 19.611 | 19.564 | 19.587 | 22.471 | 20.61 |
| 4 | 141.68 | 0.034 | 19.446 | 19.399 | 19.414 | 22.287 | 20.70 |
| 5 | 155.54 | 0.417 | 19.235 | 19.185 | 19.208 | 22.016 | 21.04 |
| 6 | 130.34 | 0.465 | 19.159 | 19.134 | 19.157 | 22.003 | 20.99 |
| 7 | 143.57 | 0.242 | 19.364 | 19.309 | 19.309 | 22.173 | 20.80 |
| 8 | 143.50 | 0.039 | 19.599 | 19.547 | 19.559 | 22.452 | 20.62 |
| 9 | 139.34 | 0.166 | 19.071 | 19.039 | 19.074 | 21.870 | 20.91 |
| 10 | 128.76 | 0.271 | 19.292 | 19.275 | 19.311 | 22.163 | 20.92 |
| 11 | 130.35 | 0.374 | 19.032 | 19.010 | 19.034 | 21.846 | 21.11 |
| 12 | 143.49 | 0.378 | 19.172 | 19.126 | 19.146 | 21.964 | 21.02 |
| 13 | 163.66 | 0.375 | 19.380 | 19.316 | 19.352 | 22.176 | 20.95 |
| 14 | 144.78 | 0.029 | 19.292 | 19.245 | 19.278 | 22.096 | 20.85 |
| 15 | 137.28 | 0.288 | 19.532 | 19.508 | 19.553 | 22.417 | 20.67 |
| 16 | 131.68 | 0.304 | 19.501 | 19.464 | 19.472 | 22.369 | 21.04 |

## Level margins

| Corner | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Seed | Window | Without mismatch (mV) | Limit (mV) | Samples outside the limit |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 16 of 16 | -32.19 | 8.50 | -46.23 | 3 | source_cascode | -31.84 (source_cascode) | at least 0 (levels) | 16 |
| ff_hot | 16 of 16 | 3.26 | 3.65 | -5.10 | 15 | sink_cascode | 7.03 (sink_cascode) | at least 0 (levels) | 4 |

### Least level margin of each sample at ss_hot

| Seed | Least margin (mV) | Window |
|---|---|---|
| without mismatch | -31.84 | source_cascode |
| 1 | -31.56 | source_cascode |
| 2 | -38.44 | source_cascode |
| 3 | -46.23 | source_cascode |
| 4 | -37.59 | source_cascode |
| 5 | -27.35 | source_cascode |
| 6 | -19.65 | source_cascode |
| 7 | -33.10 | source_cascode |
| 8 | -38.20 | source_cascode |
| 9 | -33.83 | source_cascode |
| 10 | -36.25 | source_cascode |
| 11 | -12.06 | source_cascode |
| 12 | -24.03 | source_cascode |
| 13 | -32.17 | source_cascode |
| 14 | -36.55 | source_cascode |
| 15 | -40.46 | source_cascode |
| 16 | -27.56 | source_cascode |

### Least level margin of each sample at ff_hot

| Seed | Least margin (mV) | Window |
|---|---|---|
| without mismatch | 7.03 | sink_cascode |
| 1 | 5.23 | sink_cascode |
| 2 | 6.55 | sink |
| 3 | 7.80 | sink |
| 4 | 4.74 | fold_cascode |
| 5 | 2.65 | sink_cascode |
| 6 | 1.46 | sink_cascode |
| 7 | 3.82 | fold_cascode |
| 8 | 7.37 | sink |
| 9 | -0.98 | sink_cascode |
| 10 | -0.70 | sink_cascode |
| 11 | -0.27 | sink_cascode |
| 12 | 6.63 | sink |
| 13 | 1.64 | sink_cascode |
| 14 | 5.60 | sink_cascode |
| 15 | -5.10 | sink_cascode |
| 16 | 5.71 | fold_cascode |

## Failures

- ss_hot seed 1: least level margin -31.56 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 2: least level margin -38.44 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 3: least level margin -46.23 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 4: least level margin -37.59 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 5: least level margin -27.35 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 6: least level margin -19.65 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 7: least level margin -33.10 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 8: least level margin -38.20 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 9: least level margin -33.83 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 10: least level margin -36.25 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 11: least level margin -12.06 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 12: least level margin -24.03 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 13: least level margin -32.17 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 14: least level margin -36.55 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 15: least level margin -40.46 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 16: least level margin -27.56 mV at source_cascode against at least 0 (row levels)
- ff_hot seed 9: least level margin -0.98 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 10: least level margin -0.70 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 11: least level margin -0.27 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 15: least level margin -5.10 mV at sink_cascode against at least 0 (row levels)
