# Crossings

This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not edited by hand. It was generated on commit 44fc8d5 with uncommitted changes.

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
| startup | start_us (1 us ramp) | at most 10 | 6.614 | 7.751 | crashed | 8.449 | 6.96 | 8.529 | 8.388 |
| startup | start_us (1 ms ramp) | at most 10 | 0 | 46.43 missed | crashed | 0 | 0 | 0 | 0 |
| startup | ready_us (1) | at most 10 (own) | 10.94 missed | 13.9 missed | crashed | 14.9 missed | 12.63 missed | 14.08 missed | 14 missed |
| startup | ready_us (2) | at most 10 (own) | 73.53 missed | 87.25 missed | crashed | 28.73 missed | 61.05 missed | 54.72 missed | 52.81 missed |
| stability | phase_margin_deg (lowpass1) | at least 45 | 95.48 | 101.9 | 102.6 | 109.5 | 103.9 | 103.1 | 103.4 |
| stability | phase_margin_deg (lowpass2) | at least 45 | 70.1 | 83.69 | 72.01 | 82.02 | 80.04 | 76.13 | 76.65 |
| stability | phase_margin_deg (pre_10p) | at least 45 | 90.56 | 86.81 | 85.28 | 94.37 | 98.36 | 88.75 | 88.82 |
| stability | phase_margin_deg (pre_1p) | at least 45 | 54.42 | 52.08 | 55.65 | 71.91 | 70.92 | 57.25 | 58.46 |
| stability | loop_gain_midband | at least 50 (own) | 108.2 | 74.93 | 83.63 | 64.7 | 66.67 | 93.91 | 91.21 |
| supply | shift_mv | at most 5 | 68.53 missed | 144.5 missed | 20.26 missed | 15.81 missed | 37.57 missed | 27.91 missed | 25.57 missed |
| supply | fold_mv | none | 7.485 | 11.35 | 5.561 | 4.798 | 5.204 | 5.723 | 5.687 |
| supply | input_uv | none | 206.6 | 495.1 | 155.8 | 128.1 | 131.4 | 144.8 | 137.1 |
| supply | branch_ua | none | 8.608 | 38.43 | 4.403 | 4.972 | 9.406 | 4.69 | 4.348 |
| supply | sink_ua | none | 4.987 | 7.831 | 3.394 | 4.53 | 5.203 | 3.867 | 4.198 |
| supply | branch_20ns_ua | none | 7.167 | 17.81 | 1.919 | 1.616 | 5.159 | 2.792 | 2.525 |
| supply | branch_400ns_ua | none | 7.117 | 25.41 | 2.411 | 2.313 | 8.576 | 3.251 | 3.104 |
| pulse | gain_mv_fc | 16 to 24 | 22.54 | 21.86 | 20.24 | 19.4 | 21.06 | 21.21 | 21.78 |
| pulse | peaking_ns | 18.75 to 31.25 | 20.02 | 21.07 | 26.49 | 28.73 | 21.33 | 23.22 | 23.34 |
| levels | margin_mv (fold_cascode) | at least 0 (own) | 123.1 | 57.29 | 87.93 | 35.36 | 6.576 | 61.83 | 128.5 |
| levels | margin_mv (follower) | at least 0 (own) | 62.14 | 78.28 | 26.92 | 27.07 | 42.12 | 54.15 | 36.13 |
| levels | margin_mv (input) | at least 0 (own) | 127.9 | 262 | 115.1 | 227.5 | 257.2 | 177.5 | 180.6 |
| levels | margin_mv (input_cascode) | at least 0 (own) | 459.3 | 256.4 | 291.1 | 92.84 | 93.46 | 284.1 | 292 |
| levels | margin_mv (lowpass1_high) | at least 0 (own) | 287.6 | 334.5 | 758 | 846.7 | 543.2 | 516.6 | 595.9 |
| levels | margin_mv (lowpass1_low) | at least 0 (own) | 275.5 | 239.5 | 70.91 | -6.097 missed | 44.22 | 183.2 | 91.21 |
| levels | margin_mv (shaper_high) | at least 0 (own) | 117.1 | 160.4 | 532.4 | 603.5 | 304.4 | 320.3 | 372.1 |
| levels | margin_mv (shaper_low) | at least 0 (own) | 402.6 | 373.7 | 260.6 | 199.8 | 239 | 339.9 | 274 |
| levels | margin_mv (sink) | at least 0 (own) | 181.7 | 140.8 | 94.68 | 45.83 | 62.53 | 136.8 | 98.48 |
| levels | margin_mv (sink_cascode) | at least 0 (own) | 33.84 | 70.3 | 6.025 | 17.97 | 35.83 | 32.35 | 13.43 |
| levels | margin_mv (source) | at least 0 (own) | 65.94 | 168.9 | 68.84 | 176.3 | 198.8 | 121.6 | 122.6 |
| levels | margin_mv (source_cascode) | at least 0 (own) | 11.33 | -19.45 missed | 427.8 | 408.9 | 116.9 | 199.7 | 187.4 |

## Failures

- ff_wcs_cold, startup bench: crashed: Command '['ngspice', '-b', 'run.sp']' timed out after 600 seconds
- ss_bcs_hot, startup bench: start_us (1 ms ramp) = 46.43 against at most 10 (row startup)
- ss_bcs_cold, startup bench: ready_us (1) = 10.94 against at most 10 (own row startup_ready)
- ss_bcs_hot, startup bench: ready_us (1) = 13.9 against at most 10 (own row startup_ready)
- ff_wcs_hot, startup bench: ready_us (1) = 14.9 against at most 10 (own row startup_ready)
- ff_hot_low, startup bench: ready_us (1) = 12.63 against at most 10 (own row startup_ready)
- sf, startup bench: ready_us (1) = 14.08 against at most 10 (own row startup_ready)
- fs, startup bench: ready_us (1) = 14 against at most 10 (own row startup_ready)
- ss_bcs_cold, startup bench: ready_us (2) = 73.53 against at most 10 (own row startup_ready)
- ss_bcs_hot, startup bench: ready_us (2) = 87.25 against at most 10 (own row startup_ready)
- ff_wcs_hot, startup bench: ready_us (2) = 28.73 against at most 10 (own row startup_ready)
- ff_hot_low, startup bench: ready_us (2) = 61.05 against at most 10 (own row startup_ready)
- sf, startup bench: ready_us (2) = 54.72 against at most 10 (own row startup_ready)
- fs, startup bench: ready_us (2) = 52.81 against at most 10 (own row startup_ready)
- ss_bcs_cold, supply bench: shift_mv = 68.53 against at most 5 (row supply_step)
- ss_bcs_hot, supply bench: shift_mv = 144.5 against at most 5 (row supply_step)
- ff_wcs_cold, supply bench: shift_mv = 20.26 against at most 5 (row supply_step)
- ff_wcs_hot, supply bench: shift_mv = 15.81 against at most 5 (row supply_step)
- ff_hot_low, supply bench: shift_mv = 37.57 against at most 5 (row supply_step)
- sf, supply bench: shift_mv = 27.91 against at most 5 (row supply_step)
- fs, supply bench: shift_mv = 25.57 against at most 5 (row supply_step)
- ff_wcs_hot, levels bench: margin_mv (lowpass1_low) = -6.097 against at least 0 (own row levels)
- ss_bcs_hot, levels bench: margin_mv (source_cascode) = -19.45 against at least 0 (own row levels)
