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
| out | output | follower output into the comparator input (100 fF); baseline 153 mV at tt, 146 mV at ff_cold and 164 mV at ss_hot, sigma 10 to 12 mV over mismatch (`make mismatch` on the extracted core) |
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
| bias | cells/bias.sp | constant-gm generator on rppd with start-up, cascoded sinks of 10 uA for the shaper and follower and 100 uA for the preamplifier's reference |

The output sink's cascode and the folded cascode are gain-boosted, so the preamplifier's
A0·Cf/Ctot is 134 to 218 over the corners. Its open-loop gain has its dominant pole near 300 kHz,
so in the shaper's band (3 to 10 MHz) the loop gain is 2 to 7, and the preamplifier's rise is
part of the peaking time. The whole channel draws 3.61 mW at tt (`signoff run` on a clean clone
of commit 281ea77).

The preamplifier's PMOS reference runs at 100 µA, 1/20.8 of the input-branch source's width,
so that it charges the source's and the source cascode's gate filters within microseconds of
start-up. The switches that short those filters' resistors stay closed for 3.7 µs (tt) to
6.4 µs (ss_hot) after the start-up signal falls, timed by a weak pull-up into a MOS capacitor and
two inverters, and then open on one edge.

### Operating currents

The main branch currents at the operating point, idle, from `make currents` (doc/currents.md,
generated on commit ec9d074, whose cells are those of 281ea77; an operating point of the channel
at each corner with the extracted core):

| block | branch | device | tt (µA) | ss_cold (µA) | ff_hot (µA) |
|---|---|---|---|---|---|
| preamplifier core | input device | xm1 | 1555.6 | 1017.1 | 2294.9 |
| preamplifier core | input-branch source | xm2 | 2116.1 | 1422.8 | 3080.7 |
| preamplifier core | folded cascode and output sink | xm3, xm4 | 438.6 | 323.7 | 609.4 |
| preamplifier periphery | fold booster tail | xb3t | 36.7 | 25.7 | 53.2 |
| preamplifier periphery | fold booster follower | xb3s | 33.8 | 23.0 | 50.4 |
| preamplifier periphery | sink booster | xb4 | 16.9 | 11.2 | 24.6 |
| preamplifier periphery | input cascode gate reference | xm1cr | 84.5 | 56.3 | 124.0 |
| bias | output branch | xmpo | 5.1 | 3.6 | 7.3 |
| lowpass 1 | amplifier input | xm1 | 59.0 | 39.6 | 83.8 |
| lowpass 2 | amplifier input | xm1 | 59.7 | 40.4 | 84.7 |
| follower | source follower | xmf | 27.9 | 17.1 | 43.5 |
| channel | supply | VDD | 3014.2 | 2017.7 | 4397.8 |

The difference between xm2 and xm1 flows down the folded cascode. The currents follow the
constant-gm reference, so they rise from the slow cold corner to the fast hot one by a factor of
about 2.2. The fold-charge replica's diode draws another 68 to 149 µA (doc/supply_budget.md).

## Performance

The figures are from spec/values.csv of `signoff run signoff/opal_strip.toml` on a clean clone of
commit 281ea77 on 2026-12-25, whose cells and benches are those of this datasheet, on the
extracted core, at the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 85 C), with worst-case passives at the slow
corners and best-case ones at the fast corners. signoff labels its rows "on the schematic"
because the configuration is of kind models, but its netlists folder shows the project's
extraction of preamp_core in every run. ENC is the .noise estimate: the output noise integrated
from 1 kHz to 1 GHz over the peak response to one electron. Missed rows are listed in
signoff/pending.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| ENC at 10 pF, 25 ns | at most 1000 e rms | 695 | 782 | ff_hot |
| peaking time | 18.75 to 31.25 ns | 24.8 | 20.9 and 29.8 | ff_cold, ss_cold |
| gain at the shaper output | 16 to 24 mV/fC | 20.9 | 19.3 and 22.2 | ss_cold, ff_cold |
| gain at the comparator input | 16 to 24 mV/fC | 18.0 | 16.6 and 19.3 | ss_hot, ff_cold |
| integral nonlinearity, 0 to 16 fC | at most 2 % | 0.05 | 0.12 | ff_hot |
| 20 mV supply step at the shaper output | at most 5 mV | 3.68 | 7.98 | ss_hot (missed; also missed at 1.08 V, 85 C with typical and fast transistors) |
| residual 175 ns after 16 fC | at most 2 % | 0.17 | 0.19 | ff_cold |
| residual over 16 mismatch samples at tt | at most 2 % | | 0.48 | sample 1 |
| power | at most 4 mW | 3.61 | | |
| phase margin, every loop | at least 45 deg | 62.5 | 56.7 | ff_cold, lowpass 2 |
| phase margin, preamplifier at a 1 pF strip | at least 45 deg | 72.9 | 67.9 | ss_hot |
| start-up after 90 % of the supply | at most 10 us | 4.5 | 5.7 | ss_hot, 1 us ramp |
| comparator input ready after the end of the ramp (the project's own row) | at most 10 us | 7.9 | 9.9 | ss_hot, 1 us ramp |
| ENC at the chosen input width over the sweep's minimum | at most 3 % | 0.0 | | |
| model ENC against transistor ENC at 10 pF | at most 10 % | 1.02 | 1.17 | ss_hot |
| A0·Cf/Ctot (the project's own row) | at least 50 | 173 | 134 | ff_hot |
| window margins, idle and at 16 fC (the project's own row) | at least 0 mV | 8.6 | -31.8 | ss_hot, source cascode (missed) |
| input device's share of output noise (the project's own row) | at least 50 % | 22.8 | 21.7 | ss_cold (missed) |

The preamplifier at a 1 pF strip is one of the four loops of the phase-margin row, listed on
its own line because it is the case that the output's 1.8 pF load is there for.

The drawn core alone (signoff/preamp.toml, kind analog) ended in SIGNOFF PASS in a
`signoff run signoff/preamp.toml` on the same clone: DRC clean, LVS matched, its layout fault
caught, and its output step per fC 4.18 to 4.97 mV/fC against the project's 3.5 to 5.25. The run of signoff/opal_strip.toml applied
the two planted circuit faults to copies of the cells: the bias generator's start-up device left
out fails the start-up row (130 us at tt against 10 us), so it is caught; lowpass 1's r1 drawn a
decade short raises ENC to 1383 to 1650 e at four corners, but at ss_cold the noise bench's post
stops with an error, so signoff does not count it as caught and it stays in signoff/pending.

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
run folder). At tt and ss_hot in the signoff run of commit 281ea77:

| source | tt share | tt ENC | ss_hot share | ss_hot ENC |
|---|---|---|---|---|
| input-branch source xm2 | 35.0 % | 411 e | 34.6 % | 437 e |
| input device xm1 | 22.8 % | 331 e | 22.5 % | 353 e |
| output sink xm4 | 6.1 % | 172 e | 5.8 % | 179 e |
| NMOS reference diode xm4r | 4.4 % | 146 e | 4.2 % | 152 e |
| replica diode's standing current xm13 | 3.4 % | 127 e | 3.2 % | 133 e |
| preamplifier core, all devices | 70.3 % | 582 e | 68.9 % | 618 e |
| preamplifier periphery | 17.5 % | 290 e | 17.9 % | 315 e |
| lowpass 1 | 7.5 % | 190 e | 7.9 % | 209 e |
| lowpass 2 | 4.6 % | 149 e | 5.1 % | 168 e |
| total | 100 % | 695 e | 100 % | 744 e |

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

A 20 mV step on VDD with 1 ns edges moves the shaper output by 3.68 to 7.98 mV on the extracted
core against the 5 mV limit, so tt, ss_cold, ff_cold and ff_hot meet the row and ss_hot misses it
(signoff run of commit 281ea77; doc/supply_budget.md, `make supply-budget` on the same cells,
generated on commit ec9d074). At 1.08 V and 85 C the row is missed with typical transistors and
with fast ones (6.9 mV, make crossings) as well. The step reaches the channel through three paths.

- The lag of src behind VDD, which xm2's output conductance turns into branch current. xm2c's
  gate is held to VDD by about 150 pF of MOS capacitance in an n-well on VDD, and src lags 1.1 to
  3.7 % of the step 20 ns after the edge, the most at ss_hot, where xm2c sits under the 50 mV
  over its saturation voltage that the levels row asks for.
- The charge that the edge pushes into the fold node through xm2c's drain (28 to 32 fC). A
  replica of xm2c's fingers senses dVDD/dt into a diode standing at 68 to 149 µA, and its mirror
  takes 98 to 110 % of that charge out of fold. Without the replica the shift is 23 to 28 mV.
- The shaper, follower and bias alone, 1.54 to 2.18 mV with the preamplifier output held, which
  is worth twice the charge since Cf is 200 fF.

| copy (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| whole channel | 3.68 | 4.32 | 7.98 | 3.74 | 4.02 |
| source cascode's gate ideal | 3.53 | 3.41 | 7.36 | 4.32 | 3.85 |
| src's lag without effect on xm2 | 5.07 | 5.19 | 5.60 | 6.14 | 4.54 |
| fold charge removed ideally | 3.52 | 5.23 | 9.71 | 3.97 | 2.83 |
| replica removed | 23.25 | 22.81 | 28.42 | 25.63 | 23.62 |
| bias generator on an ideal supply | 3.68 | 4.33 | 7.99 | 3.90 | 4.03 |
| preamplifier output held | 1.62 | 1.54 | 2.18 | 1.67 | 1.73 |
| every preamplifier mechanism ideal | 2.12 | 1.84 | 2.85 | 3.22 | 1.84 |

The stack at 1.08 V bounds the rest. At ss_hot xm2 sits 40 mV over its saturation voltage with
0.56 mS of output conductance, and xm2c 18 mV over its own at the 16 fC peak. A diagnostic copy
with the fold node held 40 mV lower at ss_hot gave 5.76 mV, so xm2c's room is worth about 2.2 mV
there and the row still misses with it. The design notes on room in the input-branch stack and
on the levels from the settled operating point give the stack at the slow corners, the sweep of
xm2 and the attempts.

## Start-up

The startup bench ramps the supply from 0 V in 1 us and in 1 ms. start_us is the time from 90 %
of the supply until the supply current stays within 5 % of its idle value with every start-up
branch off, and ready_us the time from the end of the ramp until the comparator input also stays
within 1 mV of its idle level (the project's own row, at most 10 us). The bench also prints how
far the comparator input moves per volt of supply over the slow ramp's last 5 %
(ramp_sensitivity_mv_v), 2.2 to 15.4 mV/V over the corners.

In the signoff run of commit 281ea77 the supply current settles 3.7 to 5.7 us after 90 % of the
fast ramp, and the comparator input is ready 7.0 to 9.9 us after its end, the slow corners
being the tightest. After the 1 ms ramp both have settled by the end of the ramp at every
corner. What remains of the readiness time is the preamplifier output's level shift building up
across Rf after the start-up switch opens (design note on the reference current for start-up).
The detector model's noise resistor returns to a low-pass copy of the input level, so the ramps
draw no current from the input through it.

## Crossings and mismatch

`make crossings` ran start-up, stability, supply, pulse and levels at the seven crossings of
process, passives, supply and temperature on the extracted core (doc/crossings.md, generated on
commit ec9d074, whose cells are those of 281ea77). Every run is bounded by its deck's simulated
time, so each crossing has every figure. Pulse and stability pass everywhere, the preamplifier
holding 51.9 to 76.4 deg at 1 pF. The start-up current settles 4.1 to 6.5 us after the fast
ramp at every crossing, and the comparator input is ready 7.9 to 9.3 us after it except at ss
transistors on best-case passives, -20 C (11.5 us). The supply step moves the shaper output by
2.4 to 3.9 mV at four crossings, 6.7 and 6.9 mV at ss on best-case passives, cold and ff on
best-case passives, 85 C, 1.08 V, and 61.0 mV at ss transistors on best-case passives, 85 C,
where the branch draws a third more current than at ss_hot and the source cascode sits 105 mV
under its window. The folded cascode misses its window by 0.3 mV at ff on best-case passives,
85 C, 1.08 V, and the sink and its cascode by 2.3 and 4.4 mV at ff transistors on worst-case
passives, 85 C.

`make mismatch` ran the settling, channel and pulse benches over 16 fixed seeds at tt, ss_hot and
ff_cold, and the levels bench at ss_hot and ff_hot, on the extracted core (doc/mismatch.md,
generated on commit ec9d074, whose cells are those of 281ea77).

| corner | baseline at the comparator input, mean and sigma (mV) | worst residual (%) | comparator gain at 1 fC, mean and sigma (mV/fC) | shaper gain at 4 fC, mean and sigma (mV/fC) |
|---|---|---|---|---|
| tt | 150.0, 10.8 | 0.48 | 17.93, 0.15 | 20.89, 0.18 |
| ss_hot | 160.9, 11.6 | 0.28 | 16.50, 0.13 | 19.61, 0.15 |
| ff_cold | 142.8, 10.3 | 0.49 | 19.32, 0.18 | 22.15, 0.20 |

| corner | least level margin, mean and sigma (mV) | least sample | samples under 0 |
|---|---|---|---|
| ss_hot | -32.2, 8.5 | -46.2 mV, source cascode | 16 of 16 |
| ff_hot | 3.3, 3.7 | -5.1 mV, sink cascode | 4 of 16 |

The comparator gain at ss_hot now sits 3.9 sigma over its 16 mV/fC floor, and no sample falls
under it. The source cascode at ss_hot misses its window at the corner itself and in every
sample, and the sink cascode at ff_hot holds at the corner with 7.0 mV, about two sigma. Both
stay listed as open.

## Layout

![The drawn preamplifier core](layout.png)

The core measures 198 x 467 um (92,505 um², the area that `signoff run signoff/preamp.toml`
printed on the clean clone of commit 281ea77). The input device is a multi-finger array with dummies at each
end of each row, Rf, the Rpz units and the Rf replica units are interleaved in one row with
dummies, and the MIM units stand side by side. Substrate ties run under and over every NMOS row
and well ties under and over every PMOS row. The project's own checks (`make rules`, on the same
clone) found no LU.b or wide-metal spacing violation.

## Sources of the figures

| figures | run | netlist |
|---|---|---|
| performance table, noise by device, faults | `signoff run signoff/opal_strip.toml` on a clean clone of commit 281ea77 | extracted core, other blocks schematic; the model row from the model bench |
| pulse and noise plots | the same run, `python3 -m opal_strip.plots` | extracted core, other blocks schematic |
| noise model, predictions, width optimum | `make model-record`, runs of commit bab2e7b | model, fitted to the extracted core; transistor points on the extracted core |
| operating currents | `make currents`, commit ec9d074 | extracted core |
| linearity, spectra | `make linearity-long`, `make spectra`, commit f4d0cb1 | extracted core |
| mismatch | `make mismatch`, commit ec9d074 | extracted core |
| crossings | `make crossings`, commit ec9d074 | extracted core |
| supply budget | `make supply-budget`, commit ec9d074 | extracted core, with ideal copies of one mechanism at a time |
| drawn core alone, layout checks | `signoff run signoff/preamp.toml` and `make rules` on the same clean clone of commit 281ea77 | drawn core |

Commits ec9d074 and 281ea77 have the same cells and benches; 281ea77 adds only records and
notes. The model,
linearity and spectra records were taken on the first supply structure (Cf of 100 fF) and were
not run again on the present cells, so their figures describe that channel and not this one.
