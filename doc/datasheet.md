# opal-strip datasheet

opal-strip is a single readout channel for a silicon microstrip tracker in IHP SG13G2, on sg13_lv
devices at 1.2 V. A charge-sensitive preamplifier with a 100 fF feedback capacitor and a
linear-region MOS reset drives a pole-zero network of matched MOS units, a CR-RC² shaper of two
active RC low-pass stages and an NMOS source follower into the comparator. Electrons at the input
give a positive pulse at the shaper output and at the comparator input. The preamplifier's core
is drawn and every figure below is taken with its extracted netlist, while the references,
filters, start-up, shaper, follower and bias generator are simulated from their schematics.

## Ports

| port | direction | description |
|---|---|---|
| in | input | strip electrode; DC level is the input device's Vgs (0.23 to 0.36 V over the corners) |
| out | output | follower output into the comparator input (100 fF); baseline 149 mV at tt, 136 mV at ff_cold and 168 mV at ss_hot (make mismatch, runs without mismatch) |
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

## Blocks

| block | file | role |
|---|---|---|
| preamplifier core | cells/preamp_core.sp, layout/preamp.py | input NMOS (1400 um, 0.5 um) with an NMOS cascode, PMOS input-branch source and cascode, PMOS folded cascode in its own n-well, cascoded NMOS output sink, Cf, Rf, five Cpz and five Rpz units, the Rf gate replica |
| preamplifier periphery | cells/preamp_bias.sp | PMOS and NMOS references with MIM gate filters to VDD, the fold-node reference and booster, the output-sink booster, the Rf level shift, start-up switches |
| low-pass stages | cells/lowpass1.sp, cells/lowpass2.sp, cells/amp.sp | inverting RC stages with resistor level sinks; stage gains 6.6 and 1.37 |
| follower | cells/follower.sp | NMOS source follower, 30 uA |
| bias | cells/bias.sp | constant-gm generator on rppd with start-up, four 10 uA cascoded sinks |

The input branch carries about 2 mA at tt and the folded cascode 0.5 mA. The output sink's cascode
and the folded cascode are gain-boosted, so the preamplifier's A0·Cf/Ctot is 61 to 124 over the
corners. Its open-loop gain has its dominant pole near 300 kHz, so in the shaper's band (3 to
10 MHz) the loop gain is 2 to 7, and the preamplifier's rise is part of the peaking time. The
whole channel draws 3.85 mW at tt.

## Performance

The figures are from spec/values.csv of the CI run on a clean clone of commit a783e34 on
2026-12-24 (`bash .ci/run`, which ran `signoff run signoff/opal_strip.toml`), on the extracted
core, at the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C),
ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), with worst-case passives at the slow corners
and best-case ones at the fast corners. signoff labels its rows "on the schematic" because the
configuration is of kind models, but its netlists folder shows the project's extraction of
preamp_core in every run. ENC is the .noise estimate: the output noise integrated from 1 kHz to
1 GHz over the peak response to one electron. Missed rows are listed in signoff/pending.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| ENC at 10 pF, 25 ns | at most 1000 e rms | 612 | 680 | ff_hot |
| peaking time | 18.75 to 31.25 ns | 23.2 | 19.4 and 27.8 | ff_cold, ss_hot |
| gain at the shaper output | 16 to 24 mV/fC | 21.8 | 19.3 and 23.6 | ss_hot, ff_cold |
| gain at the comparator input | 16 to 24 mV/fC | 18.7 | 16.3 and 20.6 | ss_hot, ff_cold |
| integral nonlinearity, 0 to 16 fC | at most 2 % | 0.09 | 0.50 | ff_hot |
| 20 mV supply step at the shaper output | at most 5 mV | 26.0 | 59.4 | ss_hot (missed) |
| residual 175 ns after 16 fC | at most 2 % | 0.05 | 0.48 | ss_hot |
| residual over 16 mismatch samples at tt | at most 2 % | | 0.56 | sample 2 |
| power | at most 4 mW | 3.85 | | |
| phase margin, every loop | at least 45 deg | 57.9 | 52.6 | ss_hot, preamplifier at 1 pF |
| start-up after 90 % of the supply | at most 10 us | 8.5 | 9.7 | ss_hot, 1 us ramp |
| ENC at the chosen input width over the sweep's minimum | at most 3 % | 0.19 | | |
| A0·Cf/Ctot (the project's own row) | at least 50 | 94 | 61 | ff_hot |
| window margins, idle and at 16 fC (the project's own row) | at least 0 mV | 30 | 1.8 | ff_hot, lowpass 1 low |
| input device's share of output noise (the project's own row) | at least 50 % | 26.5 | 24.9 | ss_hot (missed) |

The drawn core alone (signoff/preamp.toml, kind analog) passes DRC and LVS and holds its output
step per fC within the project's 7 to 10.5 mV/fC at every corner in the same run.

![4 fC pulse at the shaper output at every corner](pulse.png)

![Output noise density at the shaper output](noise.png)

The plots are written by `python3 -m opal_strip.plots` from the same run's folders.

## Noise by device

The noise bench lists each device's share of the output noise power (noise_shares.txt in each
run folder). At tt and ss_hot in the same run:

| source | tt share | tt ENC | ss_hot share | ss_hot ENC |
|---|---|---|---|---|
| input-branch source xm2 | 38.0 % | 377 e | 36.3 % | 404 e |
| input device xm1 | 26.5 % | 315 e | 24.9 % | 335 e |
| output sink xm4 | 6.7 % | 158 e | 6.0 % | 165 e |
| NMOS reference diode xm4r | 5.3 % | 141 e | 4.5 % | 141 e |
| preamplifier core, all devices | 74.2 % | 527 e | 69.9 % | 560 e |
| preamplifier periphery | 16.4 % | 247 e | 19.5 % | 296 e |
| lowpass 1 | 5.4 % | 143 e | 6.2 % | 167 e |
| lowpass 2 | 3.3 % | 111 e | 4.0 % | 134 e |
| total | 100 % | 612 e | 100 % | 671 e |

The input-branch source is the largest source, and the next change of the noise design is there
(doc/notes/input-noise-share.md).

## Supply rejection

A 20 mV step on VDD with 1 ns edges moves the shaper output by 22 to 59 mV against the 5 mV
limit. Within 2 ns of the edge the input-branch cascode's gate-drain capacitance puts about
14 fC into the fold node, and its MIM-filtered gate and the source node lag VDD by about 1 mV,
so the input branch carries 3.7 to 15 uA more for about a microsecond. The supply bench prints
the input-branch and sink current changes (branch_ua, sink_ua) beside the shift. The shaper
blocks alone move the output by 2.3 mV at tt and 3.7 mV at ss_hot. The attempts so far are in
doc/notes/preamp-supply-step.md.

## Crossings and mismatch

`make crossings` ran start-up, stability, supply, pulse and levels at the seven crossings of
process, passives, supply and temperature on the schematic (doc/crossings.md, commit a783e34).
Pulse, stability and the 1 us start-up pass everywhere. The supply row misses at every crossing,
the 1 ms start-up takes 46 us at ss transistors on best-case passives at 85 C, and two window
margins miss by 7 and 19 mV. `make mismatch` ran 16 seeds at tt, ss_hot and ff_cold
(doc/mismatch.md): the comparator baseline's sigma is 9.3 to 9.9 mV and the worst residual
0.74 %, with one ff_cold sample that found no operating point.

## Layout

![The drawn preamplifier core](layout.png)

The core measures 136 x 270 um. The input device is a multi-finger array with dummies at each
end of each row, Rf, the Rpz units and the Rf replica units are interleaved in one row with
dummies, and the MIM units stand side by side. Substrate ties run under and over every NMOS row.
The project's own checks (`make rules`) find no LU.b or wide-metal spacing violation.
