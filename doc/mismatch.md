# Mismatch of the baseline and the settling residual

This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not edited by hand. It was generated on commit 12dcda8.

The pole-zero cancellation and the level chain from the preamplifier to the comparator input rest on matching, so the settling bench and the channel bench are run over 16 fixed-seed mismatch samples at tt, ss_hot and ff_cold, on the schematic.

Mismatch is switched on outside signoff by loading each kit library's mismatch section (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by `.option seed=N`, which draws every device's own `agauss` offsets. These are the same libraries and seeds that signoff uses for its own samples. `signoff sim` serves only for the settling bench, because it samples only the rows that ask for samples and no row samples the channel bench, so both benches run here through the kit.

The baseline is the comparator input's level before the first hit (`baseline_mv` of the channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as a share of its peak (`residual_pct` of the settling bench, at most 2 % by the specification).

## Summary

| Corner | Samples (baseline, residual) | Baseline mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) | Worst residual (%) | Samples over the limit |
|---|---|---|---|---|---|---|---|
| tt | 16 and 16 of 16 | 163.38 | 8.78 | 148.46 | 176.92 | 0.626 (seed 10) | 0 |
| ss_hot | 16 and 16 of 16 | 183.71 | 8.93 | 166.92 | 198.99 | 0.884 (seed 1) | 0 |
| ff_cold | 16 and 16 of 16 | 150.94 | 7.96 | 136.91 | 163.52 | 0.629 (seed 10) | 0 |

## Without mismatch

| Corner | Baseline (mV) | Residual (%) |
|---|---|---|
| tt | 165.02 | 0.269 |
| ss_hot | 185.47 | 0.448 |
| ff_cold | 150.27 | 0.333 |

## Samples

| Seed | tt baseline (mV) | tt residual (%) | ss_hot baseline (mV) | ss_hot residual (%) | ff_cold baseline (mV) | ff_cold residual (%) |
|---|---|---|---|---|---|---|
| 1 | 160.16 | 0.092 | 180.51 | 0.884 | 147.77 | 0.087 |
| 2 | 172.44 | 0.546 | 188.98 | 0.297 | 157.79 | 0.544 |
| 3 | 165.93 | 0.570 | 185.61 | 0.279 | 151.86 | 0.563 |
| 4 | 157.30 | 0.360 | 179.10 | 0.420 | 144.16 | 0.442 |
| 5 | 158.15 | 0.480 | 180.31 | 0.257 | 147.15 | 0.512 |
| 6 | 162.39 | 0.135 | 188.83 | 0.541 | 148.71 | 0.246 |
| 7 | 174.42 | 0.377 | 194.36 | 0.392 | 161.98 | 0.451 |
| 8 | 173.20 | 0.426 | 191.19 | 0.393 | 157.78 | 0.454 |
| 9 | 176.92 | 0.220 | 198.99 | 0.550 | 163.52 | 0.316 |
| 10 | 148.46 | 0.626 | 168.60 | 0.228 | 136.91 | 0.629 |
| 11 | 168.35 | 0.117 | 189.07 | 0.659 | 156.04 | 0.233 |
| 12 | 156.23 | 0.402 | 179.19 | 0.257 | 144.58 | 0.452 |
| 13 | 171.96 | 0.050 | 191.68 | 0.845 | 160.50 | 0.139 |
| 14 | 151.38 | 0.324 | 166.92 | 0.481 | 140.37 | 0.383 |
| 15 | 161.82 | 0.208 | 179.85 | 0.589 | 150.91 | 0.314 |
| 16 | 154.89 | 0.347 | 176.21 | 0.328 | 145.03 | 0.422 |

## Failures

None.
