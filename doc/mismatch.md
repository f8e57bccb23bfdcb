# Mismatch of the baseline and the settling residual

This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not edited by hand. It was generated on commit 2fa6802 with uncommitted changes.

The pole-zero cancellation and the level chain from the preamplifier to the comparator input rest on matching, so the settling bench and the channel bench are run over 16 fixed-seed mismatch samples at tt, ss_hot and ff_cold, on the schematic.

Mismatch is switched on outside signoff by loading each kit library's mismatch section (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by `.option seed=N`, which draws every device's own `agauss` offsets. These are the same libraries and seeds that signoff uses for its own samples. `signoff sim` serves only for the settling bench, because it samples only the rows that ask for samples and no row samples the channel bench, so both benches run here through the kit.

The baseline is the comparator input's level before the first hit (`baseline_mv` of the channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as a share of its peak (`residual_pct` of the settling bench, at most 2 % by the specification).

## Summary

| Corner | Samples (baseline, residual) | Baseline mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) | Worst residual (%) | Samples over the limit |
|---|---|---|---|---|---|---|---|
| tt | 16 and 16 of 16 | 147.62 | 9.42 | 131.44 | 166.76 | 0.430 (seed 10) | 0 |
| ss_hot | 16 and 16 of 16 | 166.88 | 9.26 | 150.20 | 185.98 | 0.738 (seed 1) | 0 |
| ff_cold | 15 and 15 of 16 | 135.80 | 9.94 | 119.89 | 154.93 | 0.456 (seed 10) | 0 |

## Without mismatch

| Corner | Baseline (mV) | Residual (%) |
|---|---|---|
| tt | 148.55 | 0.101 |
| ss_hot | 167.98 | 0.482 |
| ff_cold | 136.49 | 0.186 |

## Samples

| Seed | tt baseline (mV) | tt residual (%) | ss_hot baseline (mV) | ss_hot residual (%) | ff_cold baseline (mV) | ff_cold residual (%) |
|---|---|---|---|---|---|---|
| 1 | 160.39 | 0.168 | 178.29 | 0.738 | 149.76 | 0.028 |
| 2 | 150.43 | 0.353 | 170.23 | 0.253 | 138.00 | 0.382 |
| 3 | 147.82 | 0.358 | 168.36 | 0.221 | 134.81 | 0.376 |
| 4 | 138.88 | 0.233 | 158.20 | 0.339 | 127.10 | 0.290 |
| 5 | 156.17 | 0.317 | 175.66 | 0.273 | 144.23 | 0.358 |
| 6 | 142.75 | 0.014 | 162.20 | 0.579 | 130.33 | 0.108 |
| 7 | 147.05 | 0.228 | 167.55 | 0.347 | 134.17 | 0.279 |
| 8 | 146.50 | 0.242 | 165.10 | 0.356 | no figure (ngspice failed in /work/main/build/mismatch/ff_cold/seed_8/channel:) | no figure (ngspice failed in /work/main/build/mismatch/ff_cold/seed_8/settling:) |
| 9 | 133.25 | 0.076 | 153.18 | 0.514 | 121.07 | 0.159 |
| 10 | 156.84 | 0.430 | 174.42 | 0.211 | 146.23 | 0.456 |
| 11 | 146.01 | 0.015 | 165.57 | 0.599 | 133.96 | 0.100 |
| 12 | 140.49 | 0.245 | 158.99 | 0.334 | 128.95 | 0.294 |
| 13 | 166.76 | 0.128 | 185.98 | 0.696 | 154.93 | 0.032 |
| 14 | 146.34 | 0.146 | 165.79 | 0.423 | 134.98 | 0.215 |
| 15 | 131.44 | 0.088 | 150.20 | 0.514 | 119.89 | 0.166 |
| 16 | 150.81 | 0.211 | 170.35 | 0.395 | 138.53 | 0.271 |

## Failures

- ff_cold seed 8, channel bench: crashed or gave no figure (ngspice failed in /work/main/build/mismatch/ff_cold/seed_8/channel:)
- ff_cold seed 8, settling bench: crashed or gave no figure (ngspice failed in /work/main/build/mismatch/ff_cold/seed_8/settling:)
