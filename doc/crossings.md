# Crossings

This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not edited by hand. It was generated on commit 6e46511.

Each block's shortest bench is run once at every crossing of process, passives, supply and temperature that the specification's ranges allow, beyond the five corners that signoff runs. The runs are outside signoff, on the preamplifier core's merged extraction and the other blocks' schematics, with the kit's models for each crossing and the benches unchanged. Every figure is held to the specification's row for it, and the project's own rows are marked (own). A figure with no row is printed for reference.

| Crossing | MOS | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.08 | -20 |
| ss_bcs_hot | ss | bcs | 1.08 | 85 |
| ff_wcs_cold | ff | wcs | 1.32 | -20 |
| ff_wcs_hot | ff | wcs | 1.32 | 85 |
| ff_hot_low | ff | bcs | 1.08 | 85 |
| sf | sf | typ | 1.2 | 27 |
| fs | fs | typ | 1.2 | 27 |

The benches are startup (bias and preamplifier start-up, with a 1 µs and a 1 ms supply ramp), stability (the preamplifier at 10 pF and 1 pF and both low-pass loops), supply (the 20 mV step), pulse (4 fC at the shaper output) and levels (every listed node's window, idle and at the 16 fC peak).

## Results

| Bench | Figure | Limit | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| startup | start_us (1 us ramp) | at most 10 | 20.75 missed | 19.29 missed | 22.23 missed | 21.29 missed | 19.06 missed | 20.89 missed | 21.06 missed |
| startup | start_us (1 ms ramp) | at most 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | ready_us (1) | at most 10 (own) | 23.21 missed | 23.38 missed | 23.3 missed | 24.3 missed | 21.69 missed | 23.46 missed | 24.08 missed |
| startup | ready_us (2) | at most 10 (own) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | ramp_sensitivity_mv_v | none | -3.351 | 7.4 | 9.636 | 14.05 | 11.82 | 8.809 | 12.38 |
| stability | phase_margin_deg (lowpass1) | at least 45 | 91.14 | 102.7 | 105.2 | 112.9 | 105.4 | 104.7 | 105.9 |
| stability | phase_margin_deg (lowpass2) | at least 45 | 54.13 | 60.17 | 59.95 | 66.45 | 60.82 | 59.7 | 60.11 |
| stability | phase_margin_deg (pre_10p) | at least 45 | 94.36 | 94.11 | 95.15 | 95.54 | 94.41 | 94.99 | 94.74 |
| stability | phase_margin_deg (pre_1p) | at least 45 | 74.89 | 61.34 | 75.41 | 78.25 | 77.68 | 73.87 | 76.37 |
| stability | loop_gain_midband | at least 50 (own) | 193.8 | 197.9 | 153.1 | 141 | 134.3 | 168.6 | 178.1 |
| supply | shift_mv | at most 5 | 6.91 missed | 53.4 missed | 3.281 | 3.428 | 6.684 missed | 4.487 | 4.501 |
| supply | fold_mv | none | 13.84 | 15.98 | 20.51 | 23.8 | 13.93 | 17.82 | 18.42 |
| supply | input_uv | none | 1895 | 2009 | 2858 | 3197 | 1879 | 2411 | 2459 |
| supply | branch_ua | none | 95.05 | 112.4 | 114.8 | 137.9 | 103.2 | 113.6 | 118.4 |
| supply | sink_ua | none | 19.52 | 21.92 | 22.92 | 27.38 | 20.55 | 22.21 | 22.93 |
| supply | branch_20ns_ua | none | 1.397 | 4.245 | 0.9005 | 0.9545 | 1.341 | 1.045 | 1.027 |
| supply | branch_400ns_ua | none | 6.551 | 11.45 | 6.916 | 8.189 | 7.021 | 7.094 | 7.341 |
| supply | src_lag_pct | none | 1.911 | 12.51 | 1.072 | 1.212 | 2.223 | 1.51 | 1.44 |
| pulse | gain_mv_fc | 16 to 24 | 19.71 | 20.49 | 17.53 | 17.01 | 19.14 | 18.83 | 18.9 |
| pulse | peaking_ns | 18.75 to 31.25 | 21.41 | 20.68 | 29.25 | 29.92 | 21.47 | 24.89 | 24.85 |
| levels | margin_mv (fold_cascode) | at least 0 (own) | 27.56 | 25.15 | 1.211 | -2.763 missed | -1.477 missed | 23.33 | 26.8 |
| levels | margin_mv (follower) | at least 0 (own) | 54.59 | 63.81 | 30.21 | 33.63 | 38.52 | 52.1 | 35.87 |
| levels | margin_mv (input) | at least 0 (own) | 85.09 | 171.2 | 70.53 | 125.7 | 153.6 | 108.9 | 109.2 |
| levels | margin_mv (input_cascode) | at least 0 (own) | 331.7 | 191.3 | 200.6 | 56.85 | 65.41 | 233.9 | 179 |
| levels | margin_mv (lowpass1_high) | at least 0 (own) | 171 | 251.3 | 640 | 748.1 | 469.6 | 397.6 | 496.8 |
| levels | margin_mv (lowpass1_low) | at least 0 (own) | 489.8 | 390.4 | 281.6 | 177.7 | 193.7 | 390 | 289 |
| levels | margin_mv (shaper_high) | at least 0 (own) | 170.3 | 193.2 | 573 | 636.1 | 334.7 | 359.2 | 420.8 |
| levels | margin_mv (shaper_low) | at least 0 (own) | 393.8 | 356.4 | 264.4 | 207.8 | 234.6 | 337.5 | 273.7 |
| levels | margin_mv (sink) | at least 0 (own) | 179.1 | 84.81 | 94.02 | -5.041 missed | 5.34 | 113 | 74.5 |
| levels | margin_mv (sink_cascode) | at least 0 (own) | 29.88 | 42.31 | 12.66 | -3.192 missed | 7.276 | 20.48 | 3.273 |
| levels | margin_mv (source) | at least 0 (own) | 12.53 | 46.93 | 12.24 | 38.94 | 47.54 | 26.5 | 28.82 |
| levels | margin_mv (source_cascode) | at least 0 (own) | 110.1 | -99.77 missed | 518.6 | 384.3 | 54.66 | 211.8 | 260 |
| levels | cascode_gain | none | 58.3 | 5.968 | 164.3 | 131.5 | 47.99 | 86.94 | 95.54 |
| levels | cascode_vds_mv | none | 286.6 | 132.7 | 689.1 | 601.4 | 282.7 | 407.3 | 455.6 |
| levels | cascode_vdss_mv | none | 117.6 | 175.3 | 111 | 157.5 | 168.9 | 136.2 | 136.4 |
| levels | source_gds_ms | none | 1.018 | 0.6515 | 0.7725 | 0.5073 | 0.6236 | 0.6941 | 0.6738 |

## Failures

- ss_bcs_cold, startup bench: start_us (1 us ramp) = 20.75 against at most 10 (row startup)
- ss_bcs_hot, startup bench: start_us (1 us ramp) = 19.29 against at most 10 (row startup)
- ff_wcs_cold, startup bench: start_us (1 us ramp) = 22.23 against at most 10 (row startup)
- ff_wcs_hot, startup bench: start_us (1 us ramp) = 21.29 against at most 10 (row startup)
- ff_hot_low, startup bench: start_us (1 us ramp) = 19.06 against at most 10 (row startup)
- sf, startup bench: start_us (1 us ramp) = 20.89 against at most 10 (row startup)
- fs, startup bench: start_us (1 us ramp) = 21.06 against at most 10 (row startup)
- ss_bcs_cold, startup bench: ready_us (1) = 23.21 against at most 10 (own row startup_ready)
- ss_bcs_hot, startup bench: ready_us (1) = 23.38 against at most 10 (own row startup_ready)
- ff_wcs_cold, startup bench: ready_us (1) = 23.3 against at most 10 (own row startup_ready)
- ff_wcs_hot, startup bench: ready_us (1) = 24.3 against at most 10 (own row startup_ready)
- ff_hot_low, startup bench: ready_us (1) = 21.69 against at most 10 (own row startup_ready)
- sf, startup bench: ready_us (1) = 23.46 against at most 10 (own row startup_ready)
- fs, startup bench: ready_us (1) = 24.08 against at most 10 (own row startup_ready)
- ss_bcs_cold, supply bench: shift_mv = 6.91 against at most 5 (row supply_step)
- ss_bcs_hot, supply bench: shift_mv = 53.4 against at most 5 (row supply_step)
- ff_hot_low, supply bench: shift_mv = 6.684 against at most 5 (row supply_step)
- ff_wcs_hot, levels bench: margin_mv (fold_cascode) = -2.763 against at least 0 (own row levels)
- ff_hot_low, levels bench: margin_mv (fold_cascode) = -1.477 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink) = -5.041 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink_cascode) = -3.192 against at least 0 (own row levels)
- ss_bcs_hot, levels bench: margin_mv (source_cascode) = -99.77 against at least 0 (own row levels)
