# Crossings

This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not edited by hand. It was generated on commit a783e34 with uncommitted changes.

Each block's shortest bench is run once at every crossing of process, passives, supply and temperature that the specification's ranges allow, beyond the five corners that signoff runs. The runs are outside signoff and on the schematic, with the kit's models for each crossing and the benches unchanged. Every figure is held to the specification's row for it, and the project's own rows are marked (own). A figure with no row is printed for reference.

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
| startup | start_us (1 us ramp) | at most 10 | 6.43 | 7.88 | 9.777 | 8.361 | 7.067 | 7.504 | 8.387 |
| startup | start_us (1 ms ramp) | at most 10 | 0 | 46.41 missed | 0 | 0 | 0 | 0 | 0 |
| stability | phase_margin_deg (lowpass1) | at least 45 | 95 | 101.4 | 102.6 | 109.3 | 103.4 | 102.9 | 103 |
| stability | phase_margin_deg (lowpass2) | at least 45 | 69.96 | 83.64 | 71.89 | 81.98 | 80.01 | 76.05 | 76.57 |
| stability | phase_margin_deg (pre_10p) | at least 45 | 92.1 | 88.32 | 86.07 | 94.31 | 98.19 | 89.84 | 89.04 |
| stability | phase_margin_deg (pre_1p) | at least 45 | 57.41 | 54.89 | 59.05 | 74.09 | 73.24 | 60.31 | 60.7 |
| stability | loop_gain_midband | at least 50 (own) | 114.1 | 74.94 | 85.35 | 67.38 | 68.67 | 95.96 | 94.51 |
| supply | shift_mv | at most 5 | 82.59 missed | 168.1 missed | 26.73 missed | 20.42 missed | 45.55 missed | 35.36 missed | 32.85 missed |
| supply | fold_mv | none | 8.75 | 12.37 | 6.782 | 5.878 | 6.246 | 6.984 | 6.928 |
| supply | input_uv | none | 225.8 | 507.9 | 155.6 | 138.2 | 152.8 | 157.9 | 150.7 |
| supply | branch_ua | none | 11.09 | 39.11 | 4.832 | 5.537 | 10.12 | 6.174 | 5.964 |
| supply | sink_ua | none | 5.997 | 8.671 | 4.09 | 5.293 | 6.06 | 4.721 | 4.991 |
| pulse | gain_mv_fc | 16 to 24 | 22.62 | 21.99 | 20.39 | 19.43 | 20.92 | 21.3 | 21.92 |
| pulse | peaking_ns | 18.75 to 31.25 | 20.21 | 21.61 | 26.69 | 29.07 | 21.64 | 23.38 | 23.47 |
| levels | margin_mv (fold_cascode) | at least 0 (own) | 103 | 42.24 | 79.55 | 29.59 | 0.2231 | 50.94 | 119.3 |
| levels | margin_mv (follower) | at least 0 (own) | 66.55 | 80.99 | 30.46 | 28.76 | 43.75 | 57.61 | 39.01 |
| levels | margin_mv (input) | at least 0 (own) | 127.9 | 262 | 115.1 | 227.5 | 257.3 | 177.5 | 180.6 |
| levels | margin_mv (input_cascode) | at least 0 (own) | 458.9 | 256.6 | 290.2 | 92.12 | 92.96 | 283.4 | 291.3 |
| levels | margin_mv (lowpass1_high) | at least 0 (own) | 291.4 | 336.9 | 761.1 | 848.3 | 544.6 | 519.6 | 598.5 |
| levels | margin_mv (lowpass1_low) | at least 0 (own) | 269.5 | 240.3 | 63.36 | -7.195 missed | 48.53 | 178.5 | 84.64 |
| levels | margin_mv (shaper_high) | at least 0 (own) | 110.8 | 159.5 | 525.1 | 601 | 308.2 | 315.2 | 366.1 |
| levels | margin_mv (shaper_low) | at least 0 (own) | 407.7 | 376.9 | 264.7 | 201.9 | 241 | 343.9 | 277.4 |
| levels | margin_mv (sink) | at least 0 (own) | 181.7 | 140.8 | 94.58 | 45.7 | 62.42 | 136.7 | 98.42 |
| levels | margin_mv (sink_cascode) | at least 0 (own) | 51.55 | 84.91 | 13.85 | 23.34 | 41.88 | 42.18 | 21.88 |
| levels | margin_mv (source) | at least 0 (own) | 65.71 | 168.6 | 68.69 | 176.2 | 198.6 | 121.4 | 122.4 |
| levels | margin_mv (source_cascode) | at least 0 (own) | 11.16 | -19.4 missed | 427.6 | 408.8 | 117 | 199.4 | 187 |

## Failures

- ss_bcs_hot, startup bench: start_us (1 ms ramp) = 46.41 against at most 10 (row startup)
- ss_bcs_cold, supply bench: shift_mv = 82.59 against at most 5 (row supply_step)
- ss_bcs_hot, supply bench: shift_mv = 168.1 against at most 5 (row supply_step)
- ff_wcs_cold, supply bench: shift_mv = 26.73 against at most 5 (row supply_step)
- ff_wcs_hot, supply bench: shift_mv = 20.42 against at most 5 (row supply_step)
- ff_hot_low, supply bench: shift_mv = 45.55 against at most 5 (row supply_step)
- sf, supply bench: shift_mv = 35.36 against at most 5 (row supply_step)
- fs, supply bench: shift_mv = 32.85 against at most 5 (row supply_step)
- ff_wcs_hot, levels bench: margin_mv (lowpass1_low) = -7.195 against at least 0 (own row levels)
- ss_bcs_hot, levels bench: margin_mv (source_cascode) = -19.4 against at least 0 (own row levels)
