# Crossings

This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not edited by hand. It was generated on commit 6fe036e.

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
| startup | start_us (1 us ramp) | at most 10 | 7.391 | 7.846 | 9.992 | 7.739 | 6.967 | 6.583 | 8.285 |
| startup | start_us (1 ms ramp) | at most 10 | 0 | 44.53 missed | 0 | 0 | 0 | 0 | 0 |
| stability | phase_margin_deg (lowpass1) | at least 45 | 92.16 | 102.6 | 100.1 | 108.4 | 104.1 | 101.3 | 101.9 |
| stability | phase_margin_deg (lowpass2) | at least 45 | 62.13 | 77.52 | 65.87 | 76.41 | 73.5 | 69.7 | 70.44 |
| stability | phase_margin_deg (pre_10p) | at least 45 | 89.42 | 89.24 | 84.9 | 94.36 | 93.42 | 87.49 | 84.97 |
| stability | phase_margin_deg (pre_1p) | at least 45 | 78.03 | 77.9 | 75.06 | 93.83 | 90.57 | 77.51 | 74.66 |
| stability | loop_gain_midband | at least 50 (own) | 113.9 | 53.19 | 85.48 | 59.12 | 53.98 | 94.8 | 97.61 |
| supply | shift_mv | at most 5 | 53.81 missed | 100.6 missed | 26.19 missed | 18.22 missed | 45.33 missed | 34.22 missed | 32.68 missed |
| supply | fold_mv | none | 9.54 | 11.75 | 7.448 | 6.972 | 8.275 | 7.592 | 7.711 |
| supply | input_uv | none | 533.8 | 375.4 | 88.88 | 66.39 | 153.8 | 90.86 | 91.26 |
| supply | branch_ua | none | 27.01 | 33.24 | 2.987 | 3.145 | 9.795 | 4.001 | 4.026 |
| supply | sink_ua | none | 7.994 | 6.321 | 3.172 | 5.034 | 6.999 | 3.622 | 3.816 |
| pulse | gain_mv_fc | 16 to 24 | 23.49 | 21.28 | 21.85 | 18.63 | 19.35 | 22.66 | 23.55 |
| pulse | peaking_ns | 18.75 to 31.25 | 24.92 | 27.15 | 31.69 missed | 36.49 missed | 27.59 | 28.22 | 27.86 |
| levels | margin_mv (fold_cascode) | at least 0 (own) | -37.42 missed | 25.5 | 12.87 | 84.18 | 52.64 | -11.8 missed | 87.85 |
| levels | margin_mv (follower) | at least 0 (own) | 84.46 | 96.3 | 42.3 | 40.27 | 56.26 | 71.52 | 50.55 |
| levels | margin_mv (input) | at least 0 (own) | 123.1 | 259.7 | 112.6 | 228.9 | 258.9 | 174.5 | 179 |
| levels | margin_mv (input_cascode) | at least 0 (own) | 320.5 | 222.6 | 226.1 | 141.7 | 138.4 | 218.1 | 261 |
| levels | margin_mv (lowpass1_high) | at least 0 (own) | 336.6 | 378.3 | 788.9 | 872.8 | 573.3 | 555.6 | 629.4 |
| levels | margin_mv (lowpass1_low) | at least 0 (own) | 281.1 | 266.1 | 60.94 | 20.22 | 78.56 | 182.9 | 79.14 |
| levels | margin_mv (shaper_high) | at least 0 (own) | 44.93 | 164.2 | 478.8 | 596 | 309.4 | 291.4 | 326.6 |
| levels | margin_mv (shaper_low) | at least 0 (own) | 428.4 | 395.1 | 278.4 | 215.8 | 256.1 | 360.2 | 290.9 |
| levels | margin_mv (sink) | at least 0 (own) | 156.7 | 101.7 | 70.94 | 9.951 | 23.95 | 106.8 | 68.57 |
| levels | margin_mv (sink_cascode) | at least 0 (own) | 75.3 | 112.9 | 30.84 | 55.66 | 76.41 | 63.91 | 44.89 |
| levels | margin_mv (source) | at least 0 (own) | 72.65 | 179.5 | 69.17 | 175 | 194.9 | 122.4 | 122.7 |
| levels | margin_mv (source_cascode) | at least 0 (own) | 140.7 | 0.5636 | 487.6 | 353.5 | 68.67 | 260.7 | 211.7 |

## Failures

- ss_bcs_hot, startup bench: start_us (1 ms ramp) = 44.53 against at most 10 (row startup)
- ss_bcs_cold, supply bench: shift_mv = 53.81 against at most 5 (row supply_step)
- ss_bcs_hot, supply bench: shift_mv = 100.6 against at most 5 (row supply_step)
- ff_wcs_cold, supply bench: shift_mv = 26.19 against at most 5 (row supply_step)
- ff_wcs_hot, supply bench: shift_mv = 18.22 against at most 5 (row supply_step)
- ff_hot_low, supply bench: shift_mv = 45.33 against at most 5 (row supply_step)
- sf, supply bench: shift_mv = 34.22 against at most 5 (row supply_step)
- fs, supply bench: shift_mv = 32.68 against at most 5 (row supply_step)
- ff_wcs_cold, pulse bench: peaking_ns = 31.69 against 18.75 to 31.25 (row peaking)
- ff_wcs_hot, pulse bench: peaking_ns = 36.49 against 18.75 to 31.25 (row peaking)
- ss_bcs_cold, levels bench: margin_mv (fold_cascode) = -37.42 against at least 0 (own row levels)
- sf, levels bench: margin_mv (fold_cascode) = -11.8 against at least 0 (own row levels)
