# Crossings

This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not edited by hand. It was generated on commit e28b04c.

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
| startup | start_us (1 us ramp) | at most 10 | 20.69 missed | 19.29 missed | 22.22 missed | 21.29 missed | 19.06 missed | 20.89 missed | 21.06 missed |
| startup | start_us (1 ms ramp) | at most 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | ready_us (1) | at most 10 (own) | 22.17 missed | 22.3 missed | 22.31 missed | 23.42 missed | 20.52 missed | 22.43 missed | 23.09 missed |
| startup | ready_us (2) | at most 10 (own) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | ramp_sensitivity_mv_v | none | -5.175 | 2.383 | 7.47 | 11.18 | 8.368 | 5.677 | 8.998 |
| stability | phase_margin_deg (lowpass1) | at least 45 | 91.14 | 102.7 | 105.2 | 112.9 | 105.4 | 104.7 | 105.9 |
| stability | phase_margin_deg (lowpass2) | at least 45 | 54.61 | 60.05 | 60.1 | 66.29 | 60.58 | 59.8 | 60.09 |
| stability | phase_margin_deg (pre_10p) | at least 45 | 94.36 | 94.12 | 95.15 | 95.53 | 94.41 | 94.99 | 94.74 |
| stability | phase_margin_deg (pre_1p) | at least 45 | 74.89 | 61.34 | 75.43 | 78.25 | 77.69 | 73.86 | 76.37 |
| stability | loop_gain_midband | at least 50 (own) | 193.8 | 197.7 | 153.1 | 141 | 134.3 | 168.5 | 178.1 |
| supply | shift_mv | at most 5 | 6.942 missed | 53.81 missed | 3.226 | 3.438 | 6.731 missed | 4.497 | 4.522 |
| supply | fold_mv | none | 13.79 | 15.98 | 20.54 | 23.8 | 13.93 | 17.66 | 18.42 |
| supply | input_uv | none | 1886 | 2007 | 2863 | 3197 | 1879 | 2388 | 2459 |
| supply | branch_ua | none | 94.63 | 112.3 | 114.9 | 137.9 | 103.2 | 112.6 | 118.4 |
| supply | sink_ua | none | 19.43 | 21.9 | 22.95 | 27.38 | 20.55 | 22.02 | 22.93 |
| supply | branch_20ns_ua | none | 1.396 | 4.249 | 0.9011 | 0.9545 | 1.341 | 1.041 | 1.027 |
| supply | branch_400ns_ua | none | 6.527 | 11.44 | 6.925 | 8.189 | 7.021 | 7.041 | 7.341 |
| supply | src_lag_pct | none | 1.911 | 12.51 | 1.071 | 1.212 | 2.223 | 1.51 | 1.44 |
| pulse | gain_mv_fc | 16 to 24 | 19.78 | 20.57 | 17.59 | 17.07 | 19.22 | 18.89 | 18.97 |
| pulse | peaking_ns | 18.75 to 31.25 | 21.33 | 20.61 | 29.15 | 29.82 | 21.39 | 24.81 | 24.76 |
| levels | margin_mv (fold_cascode) | at least 0 (own) | 27.63 | 25.17 | 1.183 | -2.766 missed | -1.471 missed | 23.5 | 26.8 |
| levels | margin_mv (follower) | at least 0 (own) | -43.28 missed | -18.86 missed | -40.89 missed | -20.35 missed | -18.42 missed | -31.78 missed | -34.73 missed |
| levels | margin_mv (input) | at least 0 (own) | 85.1 | 171.2 | 70.53 | 125.7 | 153.6 | 108.9 | 109.2 |
| levels | margin_mv (input_cascode) | at least 0 (own) | 331.7 | 191.3 | 200.5 | 56.85 | 65.41 | 234 | 179 |
| levels | margin_mv (lowpass1_high) | at least 0 (own) | 171 | 251.3 | 640 | 748.1 | 469.6 | 397.6 | 496.8 |
| levels | margin_mv (lowpass1_low) | at least 0 (own) | 489.8 | 390.7 | 281.9 | 177.3 | 194.1 | 389.9 | 289.5 |
| levels | margin_mv (shaper_high) | at least 0 (own) | 286.9 | 299.1 | 657.5 | 704.6 | 409.6 | 461.4 | 507.9 |
| levels | margin_mv (shaper_low) | at least 0 (own) | 275.6 | 249.5 | 178.8 | 137.7 | 159.1 | 234.2 | 185.2 |
| levels | margin_mv (sink) | at least 0 (own) | 179.1 | 84.81 | 94.02 | -5.041 missed | 5.34 | 113 | 74.5 |
| levels | margin_mv (sink_cascode) | at least 0 (own) | 29.85 | 42.3 | 12.68 | -3.192 missed | 7.276 | 20.41 | 3.274 |
| levels | margin_mv (source) | at least 0 (own) | 12.53 | 46.93 | 12.25 | 38.94 | 47.54 | 26.5 | 28.82 |
| levels | margin_mv (source_cascode) | at least 0 (own) | 110 | -99.78 missed | 518.6 | 384.3 | 54.66 | 211.6 | 260 |
| levels | cascode_gain | none | 58.28 | 5.967 | 164.3 | 131.5 | 47.99 | 86.89 | 95.54 |
| levels | cascode_vds_mv | none | 286.6 | 132.7 | 689.1 | 601.4 | 282.7 | 407.2 | 455.6 |
| levels | cascode_vdss_mv | none | 117.6 | 175.3 | 111 | 157.5 | 168.9 | 136.2 | 136.4 |
| levels | source_gds_ms | none | 1.018 | 0.6515 | 0.7723 | 0.5073 | 0.6236 | 0.6944 | 0.6738 |

## Failures

- ss_bcs_cold, startup bench: start_us (1 us ramp) = 20.69 against at most 10 (row startup)
- ss_bcs_hot, startup bench: start_us (1 us ramp) = 19.29 against at most 10 (row startup)
- ff_wcs_cold, startup bench: start_us (1 us ramp) = 22.22 against at most 10 (row startup)
- ff_wcs_hot, startup bench: start_us (1 us ramp) = 21.29 against at most 10 (row startup)
- ff_hot_low, startup bench: start_us (1 us ramp) = 19.06 against at most 10 (row startup)
- sf, startup bench: start_us (1 us ramp) = 20.89 against at most 10 (row startup)
- fs, startup bench: start_us (1 us ramp) = 21.06 against at most 10 (row startup)
- ss_bcs_cold, startup bench: ready_us (1) = 22.17 against at most 10 (own row startup_ready)
- ss_bcs_hot, startup bench: ready_us (1) = 22.3 against at most 10 (own row startup_ready)
- ff_wcs_cold, startup bench: ready_us (1) = 22.31 against at most 10 (own row startup_ready)
- ff_wcs_hot, startup bench: ready_us (1) = 23.42 against at most 10 (own row startup_ready)
- ff_hot_low, startup bench: ready_us (1) = 20.52 against at most 10 (own row startup_ready)
- sf, startup bench: ready_us (1) = 22.43 against at most 10 (own row startup_ready)
- fs, startup bench: ready_us (1) = 23.09 against at most 10 (own row startup_ready)
- ss_bcs_cold, supply bench: shift_mv = 6.942 against at most 5 (row supply_step)
- ss_bcs_hot, supply bench: shift_mv = 53.81 against at most 5 (row supply_step)
- ff_hot_low, supply bench: shift_mv = 6.731 against at most 5 (row supply_step)
- ff_wcs_hot, levels bench: margin_mv (fold_cascode) = -2.766 against at least 0 (own row levels)
- ff_hot_low, levels bench: margin_mv (fold_cascode) = -1.471 against at least 0 (own row levels)
- ss_bcs_cold, levels bench: margin_mv (follower) = -43.28 against at least 0 (own row levels)
- ss_bcs_hot, levels bench: margin_mv (follower) = -18.86 against at least 0 (own row levels)
- ff_wcs_cold, levels bench: margin_mv (follower) = -40.89 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (follower) = -20.35 against at least 0 (own row levels)
- ff_hot_low, levels bench: margin_mv (follower) = -18.42 against at least 0 (own row levels)
- sf, levels bench: margin_mv (follower) = -31.78 against at least 0 (own row levels)
- fs, levels bench: margin_mv (follower) = -34.73 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink) = -5.041 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink_cascode) = -3.192 against at least 0 (own row levels)
- ss_bcs_hot, levels bench: margin_mv (source_cascode) = -99.78 against at least 0 (own row levels)
