# Noise and error model

This file is written by `python3 -m opal_strip.model_record` (`make model-record`) and is not edited by hand. It was written on commit 769c2b7 from runs made on commit bab2e7b. Every run is on the extracted preamplifier core, outside signoff.

The model follows "The state-of-the-art of low noise design in particle physics", section 2. ENC² = (A1/τ)·Ctot²·ew² + 2π·A2·Af·Ctot² + A3·τ·in², with τ the peaking time and Ctot the detector's capacitance plus the input's (Cin). The densities are the reference's two-sided ones. The table prints them one-sided, as ngspice does (ew and in per root hertz, and the 1/f density's value at 1 Hz).

The densities come from the noise bench run with the detector at 2, 10 and 20 pF. Each run's output noise is referred to a current at the input through the injection capacitor, and one set of densities and one Cin are fitted to all three spectra, each frequency weighted by its share of the output noise power. Three detector capacitances separate the series noise, which grows with Ctot², from the parallel noise, which does not, and give Cin, which the predictions against detector capacitance need. A current and a voltage source at the input would separate them as well, but give no Cin. A1, A2 and A3 come from the 10 pF run's own 1 fC pulse, the channel's weighting function. The model's ENC at 10 pF against the transistors' is what the model bench prints as enc_error_pct for the model_enc row, from the same three runs.

Gain and peaking time are predicted by a CR-RC² of time constant τ0 behind the preamplifier's rise, one pole whose time constant grows with Ctot, and the charge amplifier's finite loop gain A0·Cf. τ0, the rise and A0·Cf are fitted to the 2, 10 and 20 pF pulses together. A loop gain over 1000 means that the pulses change with the detector through the rise alone, within what the fit resolves. The supply step is referred to the input as a voltage on Ctot, set from the 10 pF point, so its charge grows with Ctot and does not depend on τ. A time scale k multiplies the shaper's resistors (and so τ0), as the transistor points do.

## Parameters

| Corner | ew (nV/√Hz) | Af at 1 Hz (nV/√Hz) | in (fA/√Hz) | Cin (pF) | input device ew (nV/√Hz) | A1 | A2 | A3 | τ (ns) | optimum τ (ns) | τ0 (ns) | rise (ns) | A0·Cf/Ctot | fit rms (%) | model ENC (e) | transistor ENC (e) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.846 | 1609 | 253 | 4.719 | 0.499 | 2.087 | 1.074 | 0.951 | 23.48 | 72.9 | 8.33 | 5.85 | over 1000 | 25.1 | 608.3 | 612.0 | -0.60 |
| ss_cold | 0.842 | 1618 | 218.9 | 4.514 | 0.494 | 2.109 | 1.079 | 0.958 | 27.70 | 82.8 | 9.94 | 6.58 | over 1000 | 26.4 | 564.9 | 571.0 | -1.08 |
| ss_hot | 1.014 | 1701 | 251 | 4.782 | 0.574 | 2.052 | 1.074 | 0.981 | 27.70 | 86.3 | 10.08 | 6.94 | over 1000 | 27.9 | 663.6 | 670.6 | -1.04 |
| ff_cold | 0.735 | 1488 | 257.6 | 4.770 | 0.437 | 2.083 | 1.070 | 0.945 | 19.46 | 62.6 | 6.80 | 5.37 | over 1000 | 22.5 | 576.9 | 579.3 | -0.41 |
| ff_hot | 0.910 | 1645 | 294.8 | 4.971 | 0.522 | 2.106 | 1.063 | 0.920 | 21.67 | 69.9 | 7.13 | 6.57 | 83 | 24.1 | 681.3 | 679.6 | +0.25 |

For reference, the analytic CR-RC² has A1, A2, A3 = 1.706, 1.086, 1.280, and the symmetric piecewise-quadratic weighting function 2.67, 1.15, 0.77.

## Predictions against transistor points

Each point is a pulse, a noise and a supply run of the channel at that detector capacitance and time scale. Errors beyond 5 % (gain), 10 % (peaking time), 10 % (ENC), 25 % (supply step) are marked missed. The 2, 10 and 20 pF points at scale 1 carry the fit (10 pF alone for the supply step), so 5 pF and the two time scales are the true predictions.

| Corner | Cdet (pF) | k | gain (mV/fC) model | transistor | error (%) | peaking time (ns) model | transistor | error (%) | ENC (e rms) model | transistor | error (%) | supply step (fC) model | transistor | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 1 | 23.66 | 23.41 | +1.1 | 19.97 | 20.88 | -4.3 | 323.7 | 330.5 | -2.1 | 0.5451 | 0.5739 | -5.0 |
| tt | 5 | 1 | 22.99 | 22.83 | +0.7 | 21.35 | 21.78 | -2.0 | 431.5 | 432.9 | -0.3 | 0.7885 | 0.8114 | -2.8 |
| tt | 10 | 1 | 21.72 | 21.76 | -0.2 | 23.33 | 23.21 | +0.5 | 609.5 | 612 | -0.4 | 1.194 | 1.194 | +0.0 |
| tt | 20 | 1 | 19.27 | 19.55 | -1.5 | 26.48 | 25.68 | +3.1 | 954.2 | 968.7 | -1.5 | 2.005 | 1.916 | +4.7 |
| tt | 10 | 0.7 | 20.14 | 21.11 | -4.6 | 17.79 | 18.47 | -3.7 | 670.1 | 668.6 | +0.2 | 1.194 | 1.317 | -9.3 |
| tt | 10 | 1.5 | 22.97 | 22.04 | +4.2 | 32.07 | 30.88 | +3.9 | 555.2 | 565.9 | -1.9 | 1.194 | 1.09 | +9.6 |
| ss_cold | 2 | 1 | 21.45 | 21.36 | +0.4 | 23.49 | 24.83 | -5.4 | 297.1 | 304.3 | -2.3 | 0.833 | 0.8316 | +0.2 |
| ss_cold | 5 | 1 | 20.9 | 20.79 | +0.5 | 25.06 | 25.81 | -2.9 | 398.6 | 400.6 | -0.5 | 1.217 | 1.218 | -0.1 |
| ss_cold | 10 | 1 | 19.81 | 19.77 | +0.2 | 27.39 | 27.34 | +0.2 | 566.8 | 571 | -0.7 | 1.856 | 1.856 | +0.0 |
| ss_cold | 20 | 1 | 17.68 | 17.76 | -0.5 | 31.1 | 29.98 | +3.7 | 893.5 | 912.9 | -2.1 | 3.135 | 3.106 | +0.9 |
| ss_cold | 10 | 0.7 | 18.45 | 19.27 | -4.2 | 20.9 | 21.85 | -4.4 | 620.5 | 623.9 | -0.5 | 1.856 | 1.984 | -6.5 |
| ss_cold | 10 | 1.5 | 20.86 | 20 | +4.3 | 37.69 | 36.47 | +3.4 | 518.9 | 531 | -2.3 | 1.856 | 1.774 | +4.6 |
| ss_hot | 2 | 1 | 20.99 | 21 | -0.0 | 23.92 | 25.37 | -5.7 | 353.9 | 364.5 | -2.9 | 1.41 | 1.385 | +1.9 |
| ss_hot | 5 | 1 | 20.42 | 20.39 | +0.1 | 25.53 | 26.33 | -3.0 | 470.1 | 475.5 | -1.1 | 2.034 | 2.023 | +0.6 |
| ss_hot | 10 | 1 | 19.32 | 19.33 | -0.1 | 27.9 | 27.85 | +0.2 | 662 | 670.6 | -1.3 | 3.074 | 3.074 | +0.0 |
| ss_hot | 20 | 1 | 17.2 | 17.25 | -0.3 | 31.64 | 30.5 | +3.7 | 1034 | 1061 | -2.6 | 5.154 | 5.129 | +0.5 |
| ss_hot | 10 | 0.7 | 17.94 | 18.85 | -4.8 | 21.29 | 22.06 | -3.5 | 728.1 | 734.4 | -0.9 | 3.074 | 3.175 | -3.2 |
| ss_hot | 10 | 1.5 | 20.4 | 19.57 | +4.2 | 38.35 | 37.36 | +2.6 | 602.7 | 617.4 | -2.4 | 3.074 | 3 | +2.5 |
| ff_cold | 2 | 1 | 26.01 | 25.72 | +1.1 | 16.59 | 17.22 | -3.7 | 306.8 | 312.7 | -1.9 | 0.5575 | 0.5957 | -6.4 |
| ff_cold | 5 | 1 | 25.13 | 24.98 | +0.6 | 17.8 | 18.06 | -1.4 | 408.6 | 410.6 | -0.5 | 0.8046 | 0.8343 | -3.6 |
| ff_cold | 10 | 1 | 23.54 | 23.59 | -0.2 | 19.53 | 19.41 | +0.6 | 576.2 | 579.3 | -0.5 | 1.216 | 1.216 | +0.0 |
| ff_cold | 20 | 1 | 20.62 | 20.84 | -1.1 | 22.22 | 21.65 | +2.6 | 900.3 | 912.3 | -1.3 | 2.04 | 1.942 | +5.0 |
| ff_cold | 10 | 0.7 | 21.63 | 22.81 | -5.2 missed | 14.91 | 15.49 | -3.7 | 634.2 | 633.4 | +0.1 | 1.216 | 1.347 | -9.7 |
| ff_cold | 10 | 1.5 | 25.11 | 23.96 | +4.8 | 26.73 | 25.68 | +4.1 | 524.2 | 534.3 | -1.9 | 1.216 | 1.113 | +9.3 |
| ff_hot | 2 | 1 | 24.8 | 24.91 | -0.4 | 18.01 | 18.29 | -1.6 | 369.9 | 375 | -1.3 | 0.4689 | 0.5287 | -11.3 |
| ff_hot | 5 | 1 | 23.72 | 23.96 | -1.0 | 19.38 | 19.39 | -0.1 | 489.4 | 487.4 | +0.4 | 0.6707 | 0.7133 | -6.0 |
| ff_hot | 10 | 1 | 21.87 | 22.25 | -1.7 | 21.31 | 21.06 | +1.2 | 685.2 | 679.6 | +0.8 | 1.007 | 1.007 | +0.0 |
| ff_hot | 20 | 1 | 18.71 | 19.14 | -2.3 | 24.26 | 23.65 | +2.6 | 1063 | 1058 | +0.5 | 1.68 | 1.593 | +5.4 |
| ff_hot | 10 | 0.7 | 19.85 | 20.96 | -5.3 missed | 16.33 | 16.88 | -3.3 | 755.5 | 741.3 | +1.9 | 1.007 | 1.12 | -10.1 |
| ff_hot | 10 | 1.5 | 23.62 | 23.1 | +2.3 | 29.05 | 27.62 | +5.2 | 621.6 | 626.8 | -0.8 | 1.007 | 0.9251 | +8.9 |

## Input width at tt

The input device carries 1.96 mA at 1400 µm. At fixed current its white density is scaled as 1/gm and its 1/f density as 1/W, and its gate capacitance replaces its share of Cin, with gm and Cgg per width from the kit's gm/ID table at L = 0.5 µm (`make tables`). The series noise of the rest of the preamplifier is current noise that the input device turns into voltage, so it is scaled as 1/gm². The densities of each group are fitted to its own devices' share of the 10 pF run's noise listing. The shaper's and the detector's noise stay. The transistor sweep is the width bench's, run here with the same factors.

| Width factor | Width (µm) | Transistor ENC (e) | Model ENC (e) |
|---|---|---|---|
| 0.250 | 350 | 716.7 | 778.4 |
| 0.354 | 490 | 674.8 | 719.2 |
| 0.500 | 700 | 642.8 | 672.1 |
| 0.707 | 990 | 622.4 | 635.6 |
| 1.000 | 1400 | 612.0 | 608.3 |
| 1.414 | 1980 | 610.8 | 590.2 |
| 2.000 | 2800 | 618.8 | 581.4 |
| 2.828 | 3960 | 637.8 | 582.6 |
| 4.000 | 5600 | 675.7 | 595.6 |

The model's optimum is at 2.31 times the drawn width (3235 µm), the sweep's least ENC at 1.41 times (1980 µm, 610.8 e). At the drawn width the model's ENC is 4.8 % over its own minimum, the sweep's 0.2 %.

![ENC against detector capacitance](model_enc.png)

## Failures

- ff_cold, 10 pF, k = 0.7: gain (mV/fC) model 21.63 against transistors 22.81 (-5.2 %)
- ff_hot, 10 pF, k = 0.7: gain (mV/fC) model 19.85 against transistors 20.96 (-5.3 %)
