# Crossings

This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not edited by hand. It was generated on commit ec9d074.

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
| startup | start_us (1 us ramp) | at most 10 | 6.534 | 5.853 | 4.515 | 4.184 | 4.087 | 4.479 | 4.546 |
| startup | start_us (1 ms ramp) | at most 10 | 0 | 7.844 | 0 | 0 | 0 | 0 | 0 |
| startup | ready_us (1) | at most 10 (own) | 11.49 missed | 9.274 | 7.911 | 8.377 | 8.079 | 7.961 | 8.013 |
| startup | ready_us (2) | at most 10 (own) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | ramp_sensitivity_mv_v | none | -4.535 | 6.813 | 9.877 | 14.56 | 11.57 | 8.341 | 12.64 |
| stability | phase_margin_deg (lowpass1) | at least 45 | 91.44 | 102.4 | 105.5 | 113.2 | 105.6 | 104.9 | 106 |
| stability | phase_margin_deg (lowpass2) | at least 45 | 56.87 | 62.98 | 62.33 | 68.99 | 63.62 | 62.29 | 62.73 |
| stability | phase_margin_deg (pre_10p) | at least 45 | 95.16 | 93.46 | 96.35 | 96.54 | 95.08 | 95.76 | 95.74 |
| stability | phase_margin_deg (pre_1p) | at least 45 | 73.73 | 51.89 | 73.16 | 76.37 | 75.79 | 72.75 | 73.88 |
| stability | loop_gain_midband | at least 50 (own) | 193.7 | 180 | 156 | 145 | 141.2 | 169.9 | 175.2 |
| supply | shift_mv | at most 5 | 6.745 missed | 60.96 missed | 2.644 | 2.404 | 6.877 missed | 3.921 | 3.554 |
| supply | fold_mv | none | 4.192 | 9.54 | 3.954 | 3.956 | 4.166 | 4.034 | 3.902 |
| supply | input_uv | none | 53.8 | 330.8 | 41.95 | 43.8 | 55.74 | 45.8 | 44.91 |
| supply | branch_ua | none | 2.564 | 23.65 | 3.1 | 3.289 | 4.532 | 2.582 | 2.809 |
| supply | sink_ua | none | 1.539 | 4.772 | 0.9871 | 1.284 | 1.732 | 1.264 | 1.301 |
| supply | branch_20ns_ua | none | 1.195 | 5.255 | 0.5019 | 0.4618 | 1.206 | 0.6887 | 0.6363 |
| supply | branch_400ns_ua | none | 2.111 | 12.03 | 1.039 | 1.065 | 3.286 | 1.439 | 1.432 |
| supply | src_lag_pct | none | 1.918 | 13.18 | 1.011 | 1.163 | 2.404 | 1.5 | 1.409 |
| pulse | gain_mv_fc | 16 to 24 | 21.81 | 22.66 | 19.57 | 18.97 | 21.24 | 20.89 | 20.94 |
| pulse | peaking_ns | 18.75 to 31.25 | 21.38 | 20.69 | 28.97 | 29.67 | 21.4 | 24.78 | 24.76 |
| levels | margin_mv (fold_cascode) | at least 0 (own) | 34.14 | 25.1 | 17.21 | 16.47 | -0.3041 missed | 34.2 | 38.26 |
| levels | margin_mv (follower) | at least 0 (own) | 64.45 | 74.15 | 39.48 | 42.54 | 49 | 62.35 | 43.99 |
| levels | margin_mv (input) | at least 0 (own) | 89.57 | 176.8 | 79.98 | 139.7 | 164.2 | 117.3 | 116.4 |
| levels | margin_mv (input_cascode) | at least 0 (own) | 333.4 | 190.5 | 208.1 | 64.09 | 65.58 | 237.8 | 182.6 |
| levels | margin_mv (lowpass1_high) | at least 0 (own) | 171 | 251.9 | 640.8 | 749.3 | 471.7 | 398.3 | 497.1 |
| levels | margin_mv (lowpass1_low) | at least 0 (own) | 487.3 | 387 | 275.8 | 171.8 | 188.9 | 385.9 | 286.2 |
| levels | margin_mv (shaper_high) | at least 0 (own) | 124.7 | 146.8 | 528.8 | 593.6 | 289.8 | 313.8 | 377.8 |
| levels | margin_mv (shaper_low) | at least 0 (own) | 405.2 | 368.8 | 275.1 | 218.5 | 247.3 | 349.5 | 283.2 |
| levels | margin_mv (sink) | at least 0 (own) | 180.2 | 85.99 | 96.25 | -2.272 missed | 7.021 | 114.8 | 76.13 |
| levels | margin_mv (sink_cascode) | at least 0 (own) | 27.8 | 45.52 | 10.95 | -4.426 missed | 14.61 | 19.7 | 0.7799 |
| levels | margin_mv (source) | at least 0 (own) | 10.26 | 41.99 | 12.55 | 39.57 | 46.02 | 25.18 | 26.87 |
| levels | margin_mv (source_cascode) | at least 0 (own) | 102.1 | -105.1 missed | 494.7 | 353.1 | 38.05 | 194.5 | 245.1 |
| levels | cascode_gain | none | 55.48 | 5.098 | 153.4 | 120.9 | 42.82 | 81.07 | 90.38 |
| levels | cascode_vds_mv | none | 279.2 | 128.4 | 666 | 571.4 | 267.3 | 390.9 | 441.5 |
| levels | cascode_vdss_mv | none | 118.8 | 177.1 | 112.8 | 159.9 | 170.9 | 137.9 | 137.9 |
| levels | source_gds_ms | none | 1.127 | 0.7256 | 0.8422 | 0.5487 | 0.6718 | 0.7588 | 0.7408 |

## Failures

- ss_bcs_cold, startup bench: ready_us (1) = 11.49 against at most 10 (own row startup_ready)
- ss_bcs_cold, supply bench: shift_mv = 6.745 against at most 5 (row supply_step)
- ss_bcs_hot, supply bench: shift_mv = 60.96 against at most 5 (row supply_step)
- ff_hot_low, supply bench: shift_mv = 6.877 against at most 5 (row supply_step)
- ff_hot_low, levels bench: margin_mv (fold_cascode) = -0.3041 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink) = -2.272 against at least 0 (own row levels)
- ff_wcs_hot, levels bench: margin_mv (sink_cascode) = -4.426 against at least 0 (own row levels)
- ss_bcs_hot, levels bench: margin_mv (source_cascode) = -105.1 against at least 0 (own row levels)
