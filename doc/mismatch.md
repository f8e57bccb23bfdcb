# Mismatch of the baseline, the settling residual, the gain and the levels

This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not edited by hand. It was generated on commit dfc3739.

The pole-zero cancellation, the level chain from the preamplifier to the comparator input and the gain rest on matching, so the settling, channel and pulse benches are run over 16 fixed-seed mismatch samples at tt, ss_hot and ff_cold. The preamplifier core is its merged extracted netlist and the other blocks are schematics.

Mismatch is switched on outside signoff by loading each kit library's mismatch section (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by `.option seed=N`, which draws every device's own `agauss` offsets. These are the same libraries and seeds that signoff uses for its own samples. `signoff sim` serves only for the settling bench, because it samples only the rows that ask for samples and no row samples the channel, the pulse or the levels bench, so every bench runs here through the kit.

The baseline is the comparator input's level before the first hit (`baseline_mv` of the channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as a share of its peak (`residual_pct` of the settling bench). The gains at the comparator input are the channel bench's three hits (`out_gain_mv_fc`), and the gain at the shaper output and the peaking time are the pulse bench's (`gain_mv_fc`, `peaking_ns`). Each figure is held to the specification's row named beside its limit, and every sample outside it is listed under Failures.

The levels bench runs over the same seeds at ss_hot and ff_hot. Each of its margins is the distance of a node to the edge of its window, idle and at the 16 fC peak (`margin_mv`), and the window is named after the bench's vector (`margin_source_cascode` is source_cascode). A sample's figure is its least margin, held to the project's own levels row.

## Summary

| Corner | Figure | Samples | Mean | Sigma | Least | Greatest | Limit | Samples outside the limit |
|---|---|---|---|---|---|---|---|---|
| tt | Baseline at the comparator input (mV) | 16 of 16 | 152.22 | 12.58 | 133.54 (seed 13) | 184.10 (seed 16) | none |  |
| tt | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.278 | 0.154 | 0.034 (seed 4) | 0.511 (seed 1) | at most 2 (settling_mismatch) | 0 |
| tt | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 17.668 | 0.231 | 17.355 (seed 12) | 18.086 (seed 3) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 17.761 | 0.225 | 17.430 (seed 12) | 18.145 (seed 4) | 16 to 24 (function) | 0 |
| tt | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 17.831 | 0.222 | 17.493 (seed 12) | 18.208 (seed 3) | 16 to 24 (function) | 0 |
| tt | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 20.604 | 0.258 | 20.214 (seed 12) | 21.034 (seed 3) | 16 to 24 (gain) | 0 |
| tt | Peaking time, 4 fC (ns) | 16 of 16 | 24.96 | 0.15 | 24.59 (seed 3) | 25.26 (seed 11) | 18.75 to 31.25 (peaking) | 0 |
| ss_hot | Baseline at the comparator input (mV) | 16 of 16 | 164.84 | 13.21 | 146.54 (seed 13) | 197.54 (seed 16) | none |  |
| ss_hot | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.185 | 0.096 | 0.066 (seed 4) | 0.345 (seed 1) | at most 2 (settling_mismatch) | 0 |
| ss_hot | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 16.245 | 0.204 | 15.988 (seed 12) | 16.620 (seed 3) | 16 to 24 (function) | 1 |
| ss_hot | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 16.404 | 0.191 | 16.129 (seed 12) | 16.738 (seed 4) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 16.483 | 0.186 | 16.191 (seed 12) | 16.789 (seed 4) | 16 to 24 (function) | 0 |
| ss_hot | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 19.333 | 0.219 | 18.989 (seed 12) | 19.683 (seed 4) | 16 to 24 (gain) | 0 |
| ss_hot | Peaking time, 4 fC (ns) | 16 of 16 | 29.35 | 0.14 | 29.00 (seed 3) | 29.63 (seed 11) | 18.75 to 31.25 (peaking) | 0 |
| ff_cold | Baseline at the comparator input (mV) | 16 of 16 | 143.29 | 12.27 | 124.60 (seed 13) | 174.45 (seed 16) | none |  |
| ff_cold | Residual 175 ns after 16 fC (%) | 16 of 16 | 0.281 | 0.157 | 0.027 (seed 8) | 0.516 (seed 1) | at most 2 (settling_mismatch) | 0 |
| ff_cold | Gain at the comparator input, 1 fC (mV/fC) | 16 of 16 | 19.065 | 0.266 | 18.706 (seed 12) | 19.546 (seed 3) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 4 fC (mV/fC) | 16 of 16 | 19.062 | 0.258 | 18.700 (seed 12) | 19.505 (seed 3) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the comparator input, 16 fC (mV/fC) | 16 of 16 | 19.108 | 0.257 | 18.731 (seed 12) | 19.563 (seed 3) | 16 to 24 (function) | 0 |
| ff_cold | Gain at the shaper output, 4 fC (mV/fC) | 16 of 16 | 21.864 | 0.297 | 21.436 (seed 12) | 22.377 (seed 3) | 16 to 24 (gain) | 0 |
| ff_cold | Peaking time, 4 fC (ns) | 16 of 16 | 21.00 | 0.15 | 20.64 (seed 3) | 21.29 (seed 11) | 18.75 to 31.25 (peaking) | 0 |

## Without mismatch

| Corner | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| tt | 152.47 | 0.210 | 17.721 | 17.809 | 17.872 | 20.653 | 24.97 |
| ss_hot | 164.39 | 0.117 | 16.301 | 16.455 | 16.525 | 19.384 | 29.34 |
| ff_cold | 144.03 | 0.214 | 19.108 | 19.103 | 19.145 | 21.905 | 21.01 |

## Samples at tt

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 149.72 | 0.511 | 17.590 | 17.683 | 17.748 | 20.508 | 25.08 |
| 2 | 152.57 | 0.216 | 17.413 | 17.501 | 17.562 | 20.297 | 24.92 |
| 3 | 169.26 | 0.171 | 18.086 | 18.139 | 18.208 | 21.034 | 24.59 |
| 4 | 162.75 | 0.034 | 18.072 | 18.145 | 18.193 | 21.022 | 24.77 |
| 5 | 148.05 | 0.434 | 17.698 | 17.796 | 17.857 | 20.644 | 24.99 |
| 6 | 159.75 | 0.476 | 17.561 | 17.632 | 17.717 | 20.447 | 25.05 |
| 7 | 149.93 | 0.255 | 17.975 | 18.055 | 18.104 | 20.931 | 24.92 |
| 8 | 149.47 | 0.035 | 17.928 | 18.025 | 18.087 | 20.912 | 24.90 |
| 9 | 154.66 | 0.178 | 17.521 | 17.612 | 17.683 | 20.421 | 25.02 |
| 10 | 140.73 | 0.288 | 17.520 | 17.640 | 17.719 | 20.480 | 24.97 |
| 11 | 142.58 | 0.386 | 17.506 | 17.609 | 17.693 | 20.442 | 25.26 |
| 12 | 156.54 | 0.386 | 17.355 | 17.430 | 17.493 | 20.214 | 25.15 |
| 13 | 133.54 | 0.399 | 17.492 | 17.649 | 17.727 | 20.506 | 24.91 |
| 14 | 143.34 | 0.052 | 17.613 | 17.725 | 17.800 | 20.583 | 24.94 |
| 15 | 138.59 | 0.304 | 17.771 | 17.905 | 18.013 | 20.802 | 24.89 |
| 16 | 184.10 | 0.321 | 17.588 | 17.631 | 17.684 | 20.421 | 25.02 |

## Samples at ss_hot

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 163.82 | 0.345 | 16.187 | 16.339 | 16.408 | 19.247 | 29.47 |
| 2 | 164.47 | 0.118 | 16.014 | 16.168 | 16.240 | 19.049 | 29.30 |
| 3 | 183.06 | 0.100 | 16.620 | 16.726 | 16.785 | 19.679 | 29.00 |
| 4 | 176.83 | 0.066 | 16.613 | 16.738 | 16.789 | 19.683 | 29.18 |
| 5 | 161.22 | 0.305 | 16.273 | 16.439 | 16.520 | 19.375 | 29.38 |
| 6 | 175.27 | 0.341 | 16.219 | 16.345 | 16.420 | 19.233 | 29.42 |
| 7 | 160.31 | 0.133 | 16.511 | 16.662 | 16.724 | 19.623 | 29.32 |
| 8 | 161.86 | 0.071 | 16.447 | 16.617 | 16.695 | 19.588 | 29.30 |
| 9 | 165.52 | 0.112 | 16.127 | 16.279 | 16.352 | 19.172 | 29.38 |
| 10 | 150.59 | 0.163 | 16.084 | 16.287 | 16.397 | 19.236 | 29.34 |
| 11 | 154.95 | 0.258 | 16.131 | 16.311 | 16.401 | 19.239 | 29.63 |
| 12 | 168.86 | 0.252 | 15.988 | 16.129 | 16.191 | 18.989 | 29.53 |
| 13 | 146.54 | 0.257 | 16.036 | 16.262 | 16.385 | 19.243 | 29.30 |
| 14 | 153.52 | 0.080 | 16.138 | 16.339 | 16.442 | 19.302 | 29.32 |
| 15 | 153.08 | 0.170 | 16.305 | 16.512 | 16.627 | 19.503 | 29.28 |
| 16 | 197.54 | 0.190 | 16.228 | 16.317 | 16.361 | 19.169 | 29.40 |

## Samples at ff_cold

| Seed | Baseline at the comparator input (mV) | Residual 175 ns after 16 fC (%) | Gain at the comparator input, 1 fC (mV/fC) | Gain at the comparator input, 4 fC (mV/fC) | Gain at the comparator input, 16 fC (mV/fC) | Gain at the shaper output, 4 fC (mV/fC) | Peaking time, 4 fC (ns) |
|---|---|---|---|---|---|---|---|
| 1 | 139.67 | 0.516 | 18.972 | 18.971 | 19.007 | 21.758 | 21.09 |
| 2 | 143.60 | 0.218 | 18.775 | 18.772 | 18.820 | 21.529 | 20.96 |
| 3 | 159.51 | 0.175 | 19.546 | 19.505 | 19.563 | 22.377 | 20.64 |
| 4 | 153.68 | 0.033 | 19.512 | 19.492 | 19.517 | 22.339 | 20.81 |
| 5 | 138.72 | 0.437 | 19.100 | 19.102 | 19.138 | 21.907 | 21.02 |
| 6 | 148.23 | 0.484 | 18.892 | 18.892 | 18.938 | 21.652 | 21.09 |
| 7 | 143.54 | 0.257 | 19.402 | 19.382 | 19.401 | 22.221 | 20.96 |
| 8 | 141.26 | 0.027 | 19.384 | 19.376 | 19.414 | 22.226 | 20.93 |
| 9 | 146.67 | 0.182 | 18.897 | 18.899 | 18.960 | 21.669 | 21.06 |
| 10 | 133.59 | 0.289 | 18.904 | 18.919 | 18.975 | 21.712 | 21.01 |
| 11 | 133.27 | 0.397 | 18.854 | 18.867 | 18.921 | 21.644 | 21.29 |
| 12 | 147.61 | 0.401 | 18.706 | 18.700 | 18.731 | 21.436 | 21.17 |
| 13 | 124.60 | 0.399 | 18.900 | 18.927 | 18.982 | 21.746 | 20.95 |
| 14 | 136.11 | 0.050 | 19.035 | 19.041 | 19.096 | 21.852 | 20.98 |
| 15 | 128.14 | 0.307 | 19.221 | 19.246 | 19.326 | 22.101 | 20.92 |
| 16 | 174.45 | 0.326 | 18.942 | 18.902 | 18.937 | 21.658 | 21.06 |

## Level margins

| Corner | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Seed | Window | Without mismatch (mV) | Limit (mV) | Samples outside the limit |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 16 of 16 | -0.27 | 8.21 | -16.58 | 3 | source_cascode | 0.58 (source_cascode) | at least 0 (levels) | 10 |
| ff_hot | 16 of 16 | -1.79 | 3.57 | -8.73 | 15 | sink_cascode | 1.85 (sink_cascode) | at least 0 (levels) | 11 |

### Least level margin of each sample at ss_hot

| Seed | Least margin (mV) | Window |
|---|---|---|
| without mismatch | 0.58 | source_cascode |
| 1 | 1.22 | source_cascode |
| 2 | -4.75 | source_cascode |
| 3 | -16.58 | source_cascode |
| 4 | -5.85 | source_cascode |
| 5 | 5.43 | source_cascode |
| 6 | 12.36 | sink_cascode |
| 7 | -3.70 | source_cascode |
| 8 | -6.67 | source_cascode |
| 9 | -0.65 | source_cascode |
| 10 | -2.38 | source_cascode |
| 11 | 15.96 | sink_cascode |
| 12 | 8.67 | source_cascode |
| 13 | -0.16 | source_cascode |
| 14 | -5.26 | source_cascode |
| 15 | -6.98 | source_cascode |
| 16 | 5.08 | source_cascode |

### Least level margin of each sample at ff_hot

| Seed | Least margin (mV) | Window |
|---|---|---|
| without mismatch | 1.85 | sink_cascode |
| 1 | -0.39 | sink_cascode |
| 2 | 2.56 | sink_cascode |
| 3 | 3.17 | sink_cascode |
| 4 | -2.65 | fold_cascode |
| 5 | -2.18 | sink_cascode |
| 6 | -3.43 | sink_cascode |
| 7 | -3.05 | fold_cascode |
| 8 | 4.44 | sink_cascode |
| 9 | -5.39 | sink_cascode |
| 10 | -4.84 | sink_cascode |
| 11 | -4.66 | sink_cascode |
| 12 | 1.63 | sink_cascode |
| 13 | -3.19 | sink_cascode |
| 14 | 0.99 | sink_cascode |
| 15 | -8.73 | sink_cascode |
| 16 | -3.00 | fold_cascode |

## Failures

- ss_hot seed 12: gain at the comparator input, 1 fC 15.988 mV/fC against 16 to 24 (row function)
- ss_hot seed 2: least level margin -4.75 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 3: least level margin -16.58 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 4: least level margin -5.85 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 7: least level margin -3.70 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 8: least level margin -6.67 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 9: least level margin -0.65 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 10: least level margin -2.38 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 13: least level margin -0.16 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 14: least level margin -5.26 mV at source_cascode against at least 0 (row levels)
- ss_hot seed 15: least level margin -6.98 mV at source_cascode against at least 0 (row levels)
- ff_hot seed 1: least level margin -0.39 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 4: least level margin -2.65 mV at fold_cascode against at least 0 (row levels)
- ff_hot seed 5: least level margin -2.18 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 6: least level margin -3.43 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 7: least level margin -3.05 mV at fold_cascode against at least 0 (row levels)
- ff_hot seed 9: least level margin -5.39 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 10: least level margin -4.84 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 11: least level margin -4.66 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 13: least level margin -3.19 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 15: least level margin -8.73 mV at sink_cascode against at least 0 (row levels)
- ff_hot seed 16: least level margin -3.00 mV at fold_cascode against at least 0 (row levels)
