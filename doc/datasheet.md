# opal-strip datasheet

opal-strip is a single readout channel for a silicon microstrip tracker in IHP SG13G2, on sg13_lv
devices at 1.2 V. A charge-sensitive preamplifier with a 200 fF feedback capacitor and a
linear-region MOS reset drives a pole-zero network of matched MOS units, a CR-RC² shaper of two
active RC low-pass stages and an NMOS source follower into the comparator. Electrons at the input
give a positive pulse at the shaper output and at the comparator input. The preamplifier's core
is drawn and every figure below is taken with its extracted netlist, while the references,
filters, start-up, shaper, follower and bias generator are simulated from their schematics.

## Ports

| port | direction | description |
|---|---|---|
| in | input | strip electrode; DC level is the input device's Vgs (0.23 to 0.36 V over the corners) |
| out | output | follower output into the comparator input (100 fF); baseline 145 mV at tt, 133 mV at ff_cold and 165 mV at ss_hot, sigma 9 to 10 mV over mismatch (`make mismatch` on the extracted core) |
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
| preamplifier core | cells/preamp_core.sp, layout/preamp.py | input NMOS (1400 um, 0.5 um) with an NMOS cascode, PMOS input-branch source and cascode, PMOS folded cascode in its own n-well, cascoded NMOS output sink, a replica of the source cascode's fingers with its diode and mirror, Cf, Rf, five Cpz and five Rpz units, the Rf gate replica |
| preamplifier periphery | cells/preamp_bias.sp | PMOS and NMOS references with MIM and MOS gate filters to VDD, the fold-node reference of two weighted legs and its booster, the replica diode's standing current, the output-sink booster, the Rf level shift, start-up switches |
| low-pass stages | cells/lowpass1.sp, cells/lowpass2.sp, cells/amp.sp | inverting RC stages with resistor level sinks and cascoded amplifier inputs; stage gains 12.6 and 1.73 |
| follower | cells/follower.sp | NMOS source follower, 30 uA |
| bias | cells/bias.sp | constant-gm generator on rppd with start-up, four 10 uA cascoded sinks |

The output sink's cascode and the folded cascode are gain-boosted, so the preamplifier's
A0·Cf/Ctot is 61 to 124 over the corners. Its open-loop gain has its dominant pole near 300 kHz,
so in the shaper's band (3 to 10 MHz) the loop gain is 2 to 7, and the preamplifier's rise is
part of the peaking time. The whole channel draws 3.85 mW at tt (CI run of commit e9cd338).

### Operating currents

The main branch currents at the operating point, idle, from `make currents` (doc/currents.md, commit f916b32,
an operating point of the channel at each corner with the extracted core):

| block | branch | device | tt (µA) | ss_cold (µA) | ff_hot (µA) |
|---|---|---|---|---|---|
| preamplifier core | input device | xm1 | 1377 | 833 | 2096 |
| preamplifier core | input-branch source | xm2 | 1877 | 1172 | 2813 |
| preamplifier core | folded cascode and output sink | xm3, xm4 | 392 | 272 | 556 |
| preamplifier periphery | fold booster, tail and follower | xb3t, xb3s | 33, 30 | 21, 19 | 48, 46 |
| preamplifier periphery | sink booster | xb4 | 15 | 9 | 23 |
| preamplifier periphery | input cascode gate reference | xm1cr | 79 | 50 | 117 |
| bias | output branch | xmpo | 5.1 | 3.6 | 7.3 |
| lowpass 1 and 2 | amplifier input and output stage, each | xm1, xm7 | 59 to 63 | 38 to 41 | 84 to 93 |
| follower | source follower | xmf | 28 | 17 | 43 |
| channel | supply | VDD | 2652 | 1673 | 3961 |

The difference between xm2 and xm1 flows down the folded cascode. The currents follow the
constant-gm reference, so they rise from the slow cold corner to the fast hot one by a factor of
2.4. The fold-charge replica's diode draws another 61 to 141 µA (doc/supply_budget.md).

## Performance

The figures are from spec/values.csv of the CI run on a clean clone of commit e9cd338 on
2026-12-24 (`bash .ci/run`, which ran `signoff run signoff/opal_strip.toml`), on the extracted
core, at the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C),
ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), with worst-case passives at the slow corners
and best-case ones at the fast corners. signoff labels its rows "on the schematic" because the
configuration is of kind models, but its netlists folder shows the project's extraction of
preamp_core in every run. ENC is the .noise estimate: the output noise integrated from 1 kHz to
1 GHz over the peak response to one electron. Missed rows are listed in signoff/pending.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| ENC at 10 pF, 25 ns | at most 1000 e rms | 611 | 678 | ff_hot |
| peaking time | 18.75 to 31.25 ns | 23.3 | 19.5 and 27.9 | ff_cold, ss_hot |
| gain at the shaper output | 16 to 24 mV/fC | 21.7 | 19.3 and 23.6 | ss_hot, ff_cold |
| gain at the comparator input | 16 to 24 mV/fC | 18.6 | 16.3 and 20.6 | ss_hot, ff_cold |
| integral nonlinearity, 0 to 16 fC | at most 2 % | 0.07 | 0.42 | ff_hot |
| 20 mV supply step at the shaper output | at most 5 mV | 25.7 | 59.1 | ss_hot (missed) |
| residual 175 ns after 16 fC | at most 2 % | 0.06 | 0.49 | ss_hot |
| residual over 16 mismatch samples at tt | at most 2 % | | 0.56 | sample 2 |
| power | at most 4 mW | 3.85 | | |
| phase margin, every loop | at least 45 deg | 57.5 | 52.6 | ss_hot, preamplifier at 1 pF |
| start-up after 90 % of the supply | at most 10 us | 8.5 | 9.7 | ss_hot, 1 us ramp |
| comparator input ready after 90 % of the supply (the project's own row) | at most 10 us | 16.9 | 93.0 | ss_hot, 1 ms ramp (missed) |
| ENC at the chosen input width over the sweep's minimum | at most 3 % | 0.43 | | |
| model ENC against transistor ENC at 10 pF | at most 10 % | 0.52 | 1.06 | ss_cold |
| A0·Cf/Ctot (the project's own row) | at least 50 | 91 | 59 | ff_hot |
| window margins, idle and at 16 fC (the project's own row) | at least 0 mV | 21 | 2.5 | ff_hot, lowpass 1 low |
| input device's share of output noise (the project's own row) | at least 50 % | 26.5 | 24.8 | ss_hot (missed) |

The drawn core alone (signoff/preamp.toml, kind analog) passes DRC and LVS and holds its output
step per fC within the project's 7 to 10.5 mV/fC at every corner in the same run. The same run
applied the two planted circuit faults to copies of the cells and caught both: the bias
generator's start-up device left out fails the start-up row, and lowpass 1's r1 drawn a decade
short fails the ENC row. The model bench, run with `signoff sim` at tt on a copy with that fault,
gave 1142 e and a fitted parallel noise of 842 fA/√Hz against 253 fA/√Hz without it.

![4 fC pulse at the shaper output at every corner](pulse.png)

![Output noise density at the shaper output](noise.png)

The plots are written by `python3 -m opal_strip.plots` from the same run's folders.

## Linearity

`make linearity-long` puts 1 to 16 fC in 1 fC steps into the strip, 2 µs apart, at every corner
on the extracted core (doc/linearity.md, commit f4d0cb1, on the first supply structure with Cf at 100 fF; not rerun on the present cells). The INL is taken as the linearity row
takes it, against the least-squares line through the 16 points.

| corner | gain at 1 fC (mV/fC) | gain at 16 fC (mV/fC) | INL (%) | worst residual 175 ns to 1 µs after a hit (%) |
|---|---|---|---|---|
| tt | 21.66 | 21.65 | 0.11 | 0.11 |
| ss_cold | 19.77 | 19.60 | 0.12 | 0.22 |
| ss_hot | 19.28 | 19.22 | 0.12 | 0.53 |
| ff_cold | 23.45 | 23.55 | 0.01 | 0.17 |
| ff_hot | 21.80 | 22.12 | 0.71 | 0.15 |

At ff_hot the gain rises by about 2.7 % from 1 to 10 fC and falls again by 16 fC; the cause has
not been traced.

![INL against charge at every corner](linearity.png)

## Noise by device

The noise bench lists each device's share of the output noise power (noise_shares.txt in each
run folder). At tt and ss_hot in the CI run of commit e9cd338:

| source | tt share | tt ENC | ss_hot share | ss_hot ENC |
|---|---|---|---|---|
| input-branch source xm2 | 37.9 % | 376 e | 36.2 % | 403 e |
| input device xm1 | 26.5 % | 314 e | 24.8 % | 334 e |
| output sink xm4 | 6.7 % | 158 e | 6.0 % | 164 e |
| NMOS reference diode xm4r | 5.3 % | 141 e | 4.5 % | 141 e |
| preamplifier core, all devices | 74.0 % | 526 e | 69.7 % | 560 e |
| preamplifier periphery | 16.5 % | 248 e | 19.6 % | 297 e |
| lowpass 1 | 5.5 % | 143 e | 6.2 % | 167 e |
| lowpass 2 | 3.3 % | 111 e | 4.0 % | 134 e |
| total | 100 % | 611 e | 100 % | 670 e |

The input-branch source is the largest source, and the next change of the noise design is there
(doc/notes/input-noise-share.md).

`make spectra` runs the noise from 1 Hz to 10 GHz at every corner on the extracted core
(doc/spectra.md, commit f4d0cb1, on the first supply structure; not rerun). Over that band the ENC is 575 to 684 e, within 1 % of the 1 kHz
to 1 GHz figure of the noise row. 95 % of the output noise power lies below 40 to 55 MHz and 5 %
below 1.5 to 3.2 MHz, and under 1.5 % of it lies below 1 kHz.

![Output noise density from 1 Hz to 10 GHz at every corner](noise_spectrum.png)

## Noise model

opal_strip/model.py describes the channel's noise as in "The state-of-the-art of low noise
design in particle physics", section 2: ENC² = (A1/τ)·Ctot²·ew² + 2π·A2·Af·Ctot² + A3·τ·in²,
with τ the peaking time and Ctot the detector's capacitance plus the input's (Cin). The series
white (ew), 1/f (Af) and parallel (in) densities and Cin are fitted to the noise bench's
input-referred spectra with the detector at 2, 10 and 20 pF, each frequency weighted by its share
of the output noise. A1, A2 and A3 are computed from the channel's own 1 fC pulse, its weighting
function. The same code gives 2.67, 1.15 and 0.77 for the symmetric piecewise-quadratic
weighting function, 1.706, 1.086 and 1.280 for the analytic CR-RC², and the ENC of Table 2 of
that paper within 4 % from the paper's own parameters (`make test`).

signoff runs the model as its own bench at every corner (`python3 -m opal_strip.model_bench`):
it simulates the three runs, fits the model and prints its ENC at 10 pF against the
transistors' as enc_error_pct for the model_enc row, beside the fitted densities. The table
below is from `make model-record` (doc/model.md, runs of commit bab2e7b on the extracted core of the first supply structure, not rerun,
outside signoff), which makes the same fits. Densities are one-sided, as ngspice prints them.

| corner | ew (nV/√Hz) | Af at 1 Hz (nV/√Hz) | in (fA/√Hz) | Cin (pF) | A1 | A2 | A3 | τ (ns) | optimum τ (ns) | model ENC (e) | transistor ENC (e) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.846 | 1609 | 253 | 4.72 | 2.087 | 1.074 | 0.951 | 23.5 | 73 | 608.3 | 612.0 |
| ss_cold | 0.842 | 1618 | 219 | 4.51 | 2.109 | 1.079 | 0.958 | 27.7 | 83 | 564.9 | 571.0 |
| ss_hot | 1.014 | 1701 | 251 | 4.78 | 2.052 | 1.074 | 0.981 | 27.7 | 86 | 663.6 | 670.6 |
| ff_cold | 0.735 | 1488 | 258 | 4.77 | 2.083 | 1.070 | 0.945 | 19.5 | 63 | 576.9 | 579.3 |
| ff_hot | 0.910 | 1645 | 295 | 4.97 | 2.106 | 1.063 | 0.920 | 21.7 | 70 | 681.3 | 679.6 |

The channel's weighting function has a larger A1 and a smaller A3 than an ideal CR-RC² of the
same peaking time, so its pulse is narrower for its peaking time and its edges steeper. At tt
the series white noise carries about 70 % of ENC² at 10 pF, the 1/f noise (corner near 3.6 MHz)
20 % and the parallel noise 8 %, so the noise alone would favour a peaking time near 70 ns. The three-term form misses the input-referred density by about 25 % rms across the band,
high and low in turn, so the ENC errors stay near 1 %.

The record also sets the model's predictions beside transistor runs at 2, 5, 10 and 20 pF and
with the shaper's resistors scaled by 0.7 and 1.5 at 10 pF. Gain and peaking time come from a
CR-RC² behind the preamplifier's rise, which grows with Ctot, and the supply step from a
voltage on Ctot. Over the 30 points the model's ENC is within 3 %, its peaking time within
6 %, its supply charge within 12 % and its gain within 5 % except at the 0.7 time scale at
ff_cold and ff_hot (5.2 and 5.3 % low, listed as failures in the record).

![ENC against detector capacitance and peaking time, model and transistors](model_enc.png)

At tt the model puts the input width's optimum at 2.3 times the drawn 1400 µm, the width sweep
of the transistors at 1.4 times. Both curves are within 5 % of their minimum from 1 to 2.8
times, and the sweep's ENC at the drawn width is 0.2 % over its minimum.

## Supply rejection

A 20 mV step on VDD with 1 ns edges moves the shaper output by 4.41 to 8.16 mV on the extracted
core against the 5 mV limit, so tt, ff_cold and ff_hot meet the row and ss_cold and ss_hot miss
it (doc/supply_budget.md, `make supply-budget` on the final cells at commit 7677ea8). The step reaches the channel
through three paths.

- The lag of src behind VDD, which xm2's output conductance turns into branch current. xm2c's
  gate is held to VDD by about 150 pF of MOS capacitance in an n-well on VDD, and src lags 1.1 to
  2.8 % of the step 20 ns after the edge. xm2's own gate follows src through its gate-drain
  capacitance, which makes the larger part of the branch change at ss_hot.
- The charge that the edge pushes into the fold node through xm2c's drain (about 29 fC). A replica
  of xm2c's fingers senses dVDD/dt into a diode at 95 to 141 µA, and its mirror takes 94 to 119 %
  of that charge out of fold. Without the replica the shift is 24 to 28 mV.
- The shaper, follower and bias alone, 1.94 to 2.34 mV with the preamplifier output held, which
  is worth twice the charge since Cf is 200 fF.

| copy (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| whole channel | 4.86 | 6.08 | 8.15 | 4.36 | 4.77 |
| source cascode's gate ideal | 3.69 | 3.62 | 6.37 | 4.30 | 3.93 |
| src's lag without effect on xm2 | 5.43 | 6.70 | 6.65 | 6.09 | 4.91 |
| fold charge removed ideally | 4.62 | 6.84 | 9.92 | 4.42 | 3.60 |
| replica removed | 24.17 | 24.77 | 28.42 | 26.02 | 24.33 |
| preamplifier output held | 2.09 | 2.19 | 2.34 | 1.94 | 2.05 |
| every preamplifier mechanism ideal | 2.07 | 1.73 | 2.76 | 3.18 | 1.81 |

The stack at 1.08 V bounds the rest. xm2 sits 42 mV over its saturation voltage at ss_hot, where
its output conductance is 0.50 mS against the 0.4 mS it reaches at 0.28 V, and the room that
would take it there went to xm2c, which holds 64 mV over its own. The design note on room in the
input-branch stack gives the stack at the slow corners before and after, the sweep of xm2 and
the three attempts.

## Start-up

The startup bench ramps the supply from 0 V in 1 us and in 1 ms. start_us is the time from 90 %
of the supply until the supply current stays within 5 % of its idle value with every start-up
branch off, and ready_us the time from the end of the ramp until the comparator input also stays
within 1 mV of its idle level (the project's own row, at most 10 us). The bench also prints how
far the comparator input moves per volt of supply over the slow ramp's last 5 %
(ramp_sensitivity_mv_v), 2.9 to 14.9 mV/V over the corners.

Both rows miss. The supply current settles 18.9 to 22.7 us after the fast ramp, and the
comparator input is ready 21.5 to 25.6 us after its end. The reference's cascode and diode nodes
carry the source's and the source cascode's gate filters (about 90 pF through 33 kΩ and 160 pF
through 10 kΩ), which the second supply structure enlarged, and they settle for about 20 us after
the start-up branch releases (design note on the start-up slowed by the reference's gate
filters). At ss_cold the current after the slow ramp had not settled by the end of the run, and
130 us is printed as a lower bound. The detector model's noise resistor returns to a low-pass
copy of the input level, so the ramps draw no current from the input through it.

## Crossings and mismatch

`make crossings` ran start-up, stability, supply, pulse and levels at the seven crossings of
process, passives, supply and temperature on the extracted core (doc/crossings.md, commit
dc77f49, whose cells are those of 7677ea8). Every run is bounded by its deck's simulated time, so
each crossing has every figure. Pulse and stability pass everywhere, the preamplifier holding 64 to
78 deg at 1 pF. The supply step moves the shaper output by 3.7 to 7.5 mV at six crossings and by
47.9 mV at ss transistors on best-case passives, 85 C, where the branch draws 40 % more current
than at ss_hot and the source cascode sits 91 mV under its allowance. The start-up current settles
19.0 to 22.0 us after the fast ramp at every crossing. The folded cascode misses its window by 2.0
to 7.5 mV at three fast crossings, and the sink and its cascode by 4.9 and 3.3 mV at ff
transistors on worst-case passives, 85 C.

`make mismatch` ran the settling, channel and pulse benches over 16 fixed seeds at tt, ss_hot and
ff_cold, and the levels bench at ss_hot and ff_hot, on the extracted core (doc/mismatch.md, commit
dfc3739, whose cells are those of 7677ea8).

| corner | baseline at the comparator input, mean and sigma (mV) | worst residual (%) | comparator gain at 1 fC, mean and sigma (mV/fC) | shaper gain at 4 fC, mean and sigma (mV/fC) |
|---|---|---|---|---|
| tt | 152.2, 12.6 | 0.51 | 17.67, 0.23 | 20.60, 0.26 |
| ss_hot | 164.8, 13.2 | 0.35 | 16.25, 0.20 | 19.33, 0.22 |
| ff_cold | 143.3, 12.3 | 0.52 | 19.07, 0.27 | 21.86, 0.30 |

| corner | least level margin, mean and sigma (mV) | least sample | samples under 0 |
|---|---|---|---|
| ss_hot | -0.3, 8.2 | -16.6 mV, source cascode | 10 of 16 |
| ff_hot | -1.8, 3.6 | -8.7 mV, sink cascode | 11 of 16 |

The comparator gain at ss_hot sits 1.2 sigma over its 16 mV/fC floor, and one sample of 16 falls
under it (15.99 mV/fC). The windows now take each device's own saturation voltage, and the
source cascode at ss_hot and the sink cascode at ff_hot hold at the corners with 0.6 and 1.9 mV,
well inside the mismatch spread. Both stay listed as open.

## Layout

![The drawn preamplifier core](layout.png)

The core measures 136 x 270 um. The input device is a multi-finger array with dummies at each
end of each row, Rf, the Rpz units and the Rf replica units are interleaved in one row with
dummies, and the MIM units stand side by side. Substrate ties run under and over every NMOS row.
The project's own checks (`make rules`) find no LU.b or wide-metal spacing violation.

## Sources of the figures

| figures | run | netlist |
|---|---|---|
| performance table | CI run of commit e9cd338, `signoff run signoff/opal_strip.toml` | extracted core, other blocks schematic; the model row from the model bench |
| pulse and noise plots | CI run of commit 306a811, `signoff run signoff/opal_strip.toml` | extracted core, other blocks schematic |
| noise model, predictions, width optimum | `make model-record`, runs of commit bab2e7b | model, fitted to the extracted core; transistor points on the extracted core |
| operating currents | `make currents`, commit f916b32 | extracted core |
| linearity, spectra | `make linearity-long`, `make spectra`, commit f4d0cb1 | extracted core |
| mismatch | `make mismatch`, commit 7677ea8 | extracted core |
| crossings | `make crossings`, commit dc77f49 (the cells of 7677ea8) | extracted core |
| supply budget | `make supply-budget`, commit 7677ea8 | extracted core, with ideal copies of one mechanism at a time |
| layout checks | CI run of commit 77b19b6, `signoff run signoff/preamp.toml`, and `make rules` | drawn core |

Commits f916b32 and 7677ea8 differ only in lowpass 2's r3 and c3 and two resistors of the
preamplifier's reference, so the operating currents stand within a few percent. The model,
linearity and spectra records were taken on the first supply structure (Cf of 100 fF) and were
not run again on the present cells, so their figures describe that channel and not this one.
