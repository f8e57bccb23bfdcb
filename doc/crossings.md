# Crossings

This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not edited by hand. It was generated on commit dc77f49 with uncommitted changes.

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
| startup | start_us (1 us ramp) | at most 10 | 20.59 missed | 19.21 missed | 21.97 missed | 21.22 missed | 18.96 missed | 20.83 missed | 20.98 missed |
| startup | start_us (1 ms ramp) | at most 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | ready_us (1) | at most 10 (own) | 23.61 missed | 23.89 missed | 23.34 missed | 24.84 missed | 22.35 missed | 24.06 missed | 24.57 missed |
| startup | ready_us (2) | at most 10 (own) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | ramp_sensitivity_mv_v | none | -4.587 | 6.485 | 9.776 | 14.37 | 11.43 | 8.504 | 12.54 |
| stability | phase_margin_deg (lowpass1) | at least 45 | 91.15 | 102.9 | 105.2 | 112.9 | 105.4 | 104.7 | 105.9 |
| stability | phase_margin_deg (lowpass2) | at least 45 | 56.85 | 62.98 | 62.35 | 69 | 63.65 | 62.29 | 62.71 |
| stability | phase_margin_deg (pre_10p) | at least 45 | 94.36 | 94.26 | 95.18 | 95.47 | 94.38 | 94.98 | 94.66 |
| stability | phase_margin_deg (pre_1p) | at least 45 | 74.85 | 63.56 | 75.47 | 78.28 | 77.69 | 73.83 | 76.64 |
| stability | loop_gain_midband | at least 50 (own) | 193.4 | 199.1 | 152.4 | 140.2 | 133.8 | 168.1 | 177 |
| supply | shift_mv | at most 5 | 7.519 missed | 47.9 missed | 3.675 | 3.709 | 7.102 missed | 4.786 | 4.834 |
| supply | fold_mv | none | 13.39 | 15.08 | 20.05 | 22.98 | 13.44 | 16.99 | 17.7 |
| supply | input_uv | none | 1843 | 1970 | 2839 | 3140 | 1832 | 2336 | 2405 |
| supply | branch_ua | none | 92.61 | 110.3 | 114.1 | 135.6 | 100.7 | 110.2 | 116 |
| supply | sink_ua | none | 19.01 | 21.46 | 22.79 | 26.93 | 20.06 | 21.56 | 22.44 |
| supply | branch_20ns_ua | none | 1.424 | 3.832 | 0.9147 | 0.9562 | 1.338 | 1.051 | 1.035 |
| supply | branch_400ns_ua | none | 6.455 | 10.92 | 6.904 | 8.079 | 6.878 | 6.935 | 7.227 |
| supply | src_lag_pct | none | 1.873 | 10.45 | 1.06 | 1.196 | 2.142 | 1.487 | 1.42 |
| pulse | gain_mv_fc | 16 to 24 | 21.6 | 22.33 | 19.21 | 18.63 | 20.97 | 20.63 | 20.72 |
| pulse | peaking_ns | 18.75 to 31.25 | 21.5 | 20.85 | 29.36 | 30.04 | 21.57 | 24.99 | 24.96 |
| levels | margin_mv (fold_cascode) | at least 0 (own) | 23.9 | 19.18 | -1.987 missed | -7.465 missed | -7.289 missed | 19.33 | 22.61 |
| levels | margin_mv (follower) | at least 0 (own) | 64.23 | 73.04 | 37.95 | 40.38 | 45.83 | 61.04 | 43.35 |
| levels | margin_mv (input) | at least 0 (own) | 85.25 | 171.5 | 70.84 | 126.1 | 153.9 | 109.3 | 109.4 |
| levels | margin_mv (input_cascode) | at least 0 (own) | 328.1 | 185.4 | 197.3 | 51.83 | 59.57 | 229.6 | 174.7 |
| levels | margin_mv (lowpass1_high) | at least 0 (own) | 171 | 251.3 | 640.1 | 748.1 | 469.7 | 397.7 | 496.8 |
| levels | margin_mv (lowpass1_low) | at least 0 (own) | 489.5 | 392.8 | 281.1 | 177.2 | 194 | 389.8 | 288.9 |
| levels | margin_mv (shaper_high) | at least 0 (own) | 128.6 | 152.9 | 536.6 | 601.7 | 297.7 | 319.7 | 382.1 |
| levels | margin_mv (shaper_low) | at least 0 (own) | 405 | 367.5 | 273.4 | 216 | 243.5 | 347.9 | 282.5 |
| levels | margin_mv (sink) | at least 0 (own) | 179.2 | 84.9 | 94.09 | -4.934 missed | 5.423 | 113.1 | 74.58 |
| levels | margin_mv (sink_cascode) | at least 0 (own) | 29.96 | 42.63 | 12.74 | -3.252 missed | 7.396 | 20.4 | 3.21 |
| levels | margin_mv (source) | at least 0 (own) | 10 | 43.78 | 9.963 | 35.37 | 43.54 | 23.44 | 25.67 |
| levels | margin_mv (source_cascode) | at least 0 (own) | 115.7 | -91.2 missed | 523.6 | 392.1 | 63.84 | 218.5 | 267 |
| levels | cascode_gain | none | 59.52 | 7.4 | 165.2 | 133.1 | 50.2 | 88.34 | 96.96 |
| levels | cascode_vds_mv | none | 292.3 | 141 | 694.1 | 609.2 | 291.8 | 414 | 462.5 |
| levels | cascode_vdss_mv | none | 117.7 | 174.8 | 111.1 | 157.5 | 168.9 | 136.3 | 136.4 |
| levels | source_gds_ms | none | 1.09 | 0.6862 | 0.825 | 0.5406 | 0.6638 | 0.7413 | 0.7187 |

## Failures

- ss_bcs_cold, startup bench: start_us (1 us ramp) = 20.59 against at most 10 (row startup)
- ss_bcs_hot, startup bench: start_us (1 us ramp) = 19.21 against at most 10 (row startup)
- ff_wcs_cold, startup bench: start_us (1 us ramp) = 21.97 against at most 10 (row startup)
- ff_wcs_hot, startup bench: start_us (1 us ramp) = 21.22 against at most 10 (row startup)
- ff_hot_low, startup bench: start_us (1 us ramp) = 18.96 against at most 10 (row startup)
- sf, startup bench: start_us (1 us ramp) = 20.83 against at most 10 (row startup)
- fs, startup bench: start_us (1 us ramp) = 20.98 against at most 10 (row startup)
- ss_bcs_cold, startup bench: ready_us (1) = 23.61 against at most 10 (own row startup_ready)
- ss_bcs_hot, startup bench: ready_us (1) = 23.89 against at most 10 (own row startup_ready)
- ff_wcs_cold, startup bench: ready_us (1) = 23.34 against at most 10 (own row startup_ready)
- ff_wcs_hot, startup bench: ready_us (1) = 24.84 against at most 10 (own row startup_ready)
- ff_hot_low, startup bench: ready_us (1) = 22.35 against at most 10 (own row startup_ready)
- sf, startup bench: ready_us (1) = 24.06 against at most 10 (own row startup_ready)
- fs, startup bench: ready_us (1) = 24.57 against at most 10 (own row startup_ready)
- ss_bcs_cold, supply bench: shift_mv = 7.519 against at most 5 (row supply_step)
- ss_bcs_hot, supply bench: shift_mv = 47.9 against at most 5 (row supply_step)
- ff_hot_low, supply bench: shift_mv = 7.102 against at most 5 (row supply_step)
- ff_wcs_cold, levels bench: margin_mv (fold_cascode) = -1.987 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (fold_cascode) = -7.465 against at least 0 (own row levels)
- ff_hot_low, levels bench: margin_mv (fold_cascode) = -7.289 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink) = -4.934 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink_cascode) = -3.252 against at least 0 (own row levels)
- ss_bcs_hot, levels bench: margin_mv (source_cascode) = -91.2 against at least 0 (own row levels)
