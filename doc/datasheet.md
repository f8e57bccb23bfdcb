# opal-strip datasheet

opal-strip is a single readout channel for a silicon microstrip tracker in IHP SG13G2, on sg13_lv
devices at 1.2 V. A charge-sensitive preamplifier with a 100 fF feedback capacitor and a
linear-region MOS reset drives a pole-zero network of matched MOS units, a CR-RC² shaper of two
active RC low-pass stages and an NMOS source follower into the comparator. Electrons at the input
give a positive pulse at the shaper output and at the comparator input. Every figure here is from
the schematic, since no block is drawn yet.

## Ports

| port | direction | description |
|---|---|---|
| in | input | strip electrode; DC level is the input device's Vgs (0.23 to 0.31 V over the corners) |
| out | output | follower output into the comparator input (100 fF); baseline 0.24 V at tt |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and signal ground |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| strip capacitance | 10 pF (stable down to an unbonded 1 pF) |
| strip leakage | 1 nA |
| charge | 0 to 16 fC, electrons |

## Blocks and currents at tt

| block | file | current |
|---|---|---|
| preamplifier: input branch 2.0 mA, cascode branch 0.5 mA, references and start-up | cells/preamp.sp | 2.75 mA |
| two low-pass stages with their amplifiers and level sinks | cells/lowpass1.sp, cells/lowpass2.sp, cells/amp.sp | 0.33 mA |
| follower | cells/follower.sp | 0.04 mA |
| constant-gm bias with start-up | cells/bias.sp | 0.02 mA plus its four 10 uA outputs |

The whole channel draws 3.64 mW at tt.

## Performance

The figures are from spec/values.csv of the CI run of 2026-12-23 (`signoff run
signoff/opal_strip.toml` on a clean clone), on the schematic, at the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), with worst-case passives at the
slow corners and best-case ones at the fast corners. ENC is the .noise estimate: the output noise
integrated from 1 kHz to 1 GHz over the peak response to one electron. Rows that are missed are
listed in signoff/pending with their reasons.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| ENC at 10 pF, 25 ns | at most 1000 e rms | 817 | 965 | ss_hot |
| peaking time | 18.75 to 31.25 ns | 23.6 | 19.8 and 28.4 | ff_cold, ss_cold |
| gain at the shaper output | 16 to 24 mV/fC | 21.8 | 18.7 and 23.3 | ss_hot, ff_cold |
| gain at the comparator input | 16 to 24 mV/fC | 18.5 to 19.0 | 15.5 | ss_hot, 16 fC (missed) |
| integral nonlinearity, 0 to 16 fC | at most 2 % | 0.48 | 0.82 | ff_cold |
| 20 mV supply step at the shaper output | at most 5 mV | 39 | 82 | ss_hot (missed) |
| residual 175 ns after 16 fC | at most 2 % | 0.63 | 1.97 | ss_hot |
| residual over 16 mismatch samples at tt | at most 2 % | | 1.12 | sample 15 |
| power | at most 4 mW | 3.64 | | |
| phase margin, every loop | at least 45 deg | 69 | 61.5 | ff_cold |
| start-up after 90 % of the supply | at most 10 us | 7.2 | 9.0 | ss_cold, 1 us ramp |
| ENC at the chosen input width over the sweep's minimum | at most 3 % | 0 | | |

Outside signoff, `make crossings` ran the pulse bench, and only that bench, at ss transistors on
best-case passives, ff transistors on worst-case passives (both temperatures), ff at 1.08 V and
85 C, sf and fs, on 2026-12-23 on this tree. The shaper-output gain stayed between 17.1 and
22.2 mV/fC and the peaking time between 19.9 and 28.2 ns, inside the specification's windows.

![4 fC pulse at the shaper output at every corner](pulse.png)

![Output noise density at the shaper output](noise.png)

The plots are written by `python3 -m opal_strip.plots` from the same run's folders.
