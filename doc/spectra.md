# Noise spectra

This file is written by `python3 -m opal_strip.spectra` (`make spectra`) and is not edited by hand, and so is doc/noise_spectrum.png. It was generated on commit f4d0cb1.

The long noise bench runs `.noise` at the shaper output from 1 Hz to 10 GHz at 20 points a decade, with the drive source of the detector model as the input, and then the 1 fC transient of the noise bench for the peak response to one electron. The preamplifier core is its merged extracted netlist and the other blocks are schematics. The runs are outside signoff, through the kit's corner models, with the bench frame of the signoff benches.

The ENC is the output noise power integrated over the band, square-rooted and divided by the peak per electron. It is given over the whole 1 Hz to 10 GHz and over the 1 kHz to 1 GHz band of the noise row (at most 1000 e rms by the specification). The band that carries the noise is given by the frequencies below which 5 %, 50 % and 95 % of the output noise power of the whole band lie, and by the shares of that power that lie below and above the noise row's band.

The input-referred density is a current at the strip. ngspice refers the output density to the drive source through the channel's own transfer function, and a drive voltage times the 100 fF injection capacitor is the charge that a hit brings, so the current density is that referred density times 2πf·100 fF. Above the shaping band the channel's gain falls and the referred density grows with it, so it means little there.

The split by block takes every device's total from the per-device listing (not its parts), integrates its square over the whole band and sums the devices by instance path. The devices must add up to the output noise within 0.5 %. A block's ENC is the square root of its share of the output noise power over the peak per electron, so the blocks' ENCs add in quadrature to the total.

## Summary

| Corner | Peak per electron (µV) | ENC, 1 Hz to 10 GHz (e rms) | ENC, 1 kHz to 1 GHz (e rms) | 5 % below (Hz) | 50 % below (Hz) | 95 % below (Hz) | Below 1 kHz (%) | Above 1 GHz (%) | Input device's share (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.480 | 615.6 | 612.0 | 2.31e+06 | 1.46e+07 | 4.56e+07 | 0.95 | 0.24 | 26.2 |
| ss_cold | 3.174 | 574.7 | 571.0 | 1.69e+06 | 1.22e+07 | 3.97e+07 | 1.10 | 0.19 | 24.7 |
| ss_hot | 3.096 | 676.6 | 670.6 | 1.52e+06 | 1.21e+07 | 3.96e+07 | 1.49 | 0.28 | 24.4 |
| ff_cold | 3.771 | 581.7 | 579.3 | 3.19e+06 | 1.79e+07 | 5.49e+07 | 0.61 | 0.22 | 27.0 |
| ff_hot | 3.505 | 683.7 | 679.6 | 2.76e+06 | 1.64e+07 | 5.03e+07 | 0.84 | 0.34 | 25.8 |

## ENC by block, 1 Hz to 10 GHz (e rms, share of the output noise power)

| Block | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| xpre.xcore | 527.3 (73.4 %) | 483.4 (70.7 %) | 560.5 (68.6 %) | 504.0 (75.1 %) | 577.8 (71.4 %) |
| xpre.xbias | 247.6 (16.2 %) | 241.8 (17.7 %) | 296.4 (19.2 %) | 229.8 (15.6 %) | 288.7 (17.8 %) |
| xbias | 48.6 (0.6 %) | 58.7 (1.0 %) | 40.7 (0.4 %) | 52.4 (0.8 %) | 51.1 (0.6 %) |
| xlp1 | 147.3 (5.7 %) | 141.6 (6.1 %) | 173.9 (6.6 %) | 131.3 (5.1 %) | 166.2 (5.9 %) |
| xlp2 | 123.6 (4.0 %) | 119.4 (4.3 %) | 153.2 (5.1 %) | 106.0 (3.3 %) | 139.7 (4.2 %) |
| xfol | 5.0 (0.0 %) | 4.2 (0.0 %) | 6.1 (0.0 %) | 4.6 (0.0 %) | 6.7 (0.0 %) |
| detector | 11.8 (0.0 %) | 12.9 (0.1 %) | 13.0 (0.0 %) | 10.7 (0.0 %) | 11.1 (0.0 %) |
| testbench | 0.5 (0.0 %) | 0.5 (0.0 %) | 0.8 (0.0 %) | 0.4 (0.0 %) | 0.5 (0.0 %) |

## The 5 largest devices, 1 Hz to 10 GHz

| Corner | Rank | Device | ENC (e rms) | Share (%) |
|---|---|---|---|---|
| tt | 1 | xchan.xpre.xcore.xm2 | 377.4 | 37.6 |
| tt | 2 | xchan.xpre.xcore.xm1 | 315.3 | 26.2 |
| tt | 3 | xchan.xpre.xcore.xm4 | 158.5 | 6.6 |
| tt | 4 | xchan.xpre.xbias.xm4r | 140.6 | 5.2 |
| tt | 5 | xchan.xpre.xbias.xrg | 92.9 | 2.3 |
| ss_cold | 1 | xchan.xpre.xcore.xm2 | 345.3 | 36.1 |
| ss_cold | 2 | xchan.xpre.xcore.xm1 | 285.6 | 24.7 |
| ss_cold | 3 | xchan.xpre.xcore.xm4 | 153.8 | 7.2 |
| ss_cold | 4 | xchan.xpre.xbias.xm4r | 142.0 | 6.1 |
| ss_cold | 5 | xchan.xpre.xbias.xrg | 85.7 | 2.2 |
| ss_hot | 1 | xchan.xpre.xcore.xm2 | 404.1 | 35.7 |
| ss_hot | 2 | xchan.xpre.xcore.xm1 | 334.5 | 24.4 |
| ss_hot | 3 | xchan.xpre.xcore.xm4 | 164.9 | 5.9 |
| ss_hot | 4 | xchan.xpre.xbias.xm4r | 141.5 | 4.4 |
| ss_hot | 5 | xchan.xpre.xbias.xm12 | 116.0 | 2.9 |
| ff_cold | 1 | xchan.xpre.xcore.xm2 | 358.8 | 38.0 |
| ff_cold | 2 | xchan.xpre.xcore.xm1 | 302.1 | 27.0 |
| ff_cold | 3 | xchan.xpre.xcore.xm4 | 154.5 | 7.1 |
| ff_cold | 4 | xchan.xpre.xbias.xm4r | 132.1 | 5.2 |
| ff_cold | 5 | xchan.xpre.xcore.xrf | 83.7 | 2.1 |
| ff_hot | 1 | xchan.xpre.xcore.xm2 | 414.7 | 36.8 |
| ff_hot | 2 | xchan.xpre.xcore.xm1 | 347.0 | 25.8 |
| ff_hot | 3 | xchan.xpre.xcore.xm4 | 168.2 | 6.1 |
| ff_hot | 4 | xchan.xpre.xbias.xm4r | 137.9 | 4.1 |
| ff_hot | 5 | xchan.xpre.xbias.xrg | 102.6 | 2.3 |

## Output density at the shaper (nV/√Hz)

![Shaper output noise density at every corner](noise_spectrum.png)

| Frequency (Hz) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1e+00 | 7.92e+04 | 7.26e+04 | 9.71e+04 | 6.5e+04 | 8.37e+04 |
| 1e+01 | 2.5e+04 | 2.3e+04 | 3.07e+04 | 2.06e+04 | 2.65e+04 |
| 1e+02 | 7.92e+03 | 7.26e+03 | 9.72e+03 | 6.5e+03 | 8.38e+03 |
| 1e+03 | 2.52e+03 | 2.31e+03 | 3.09e+03 | 2.07e+03 | 2.66e+03 |
| 1e+04 | 834 | 767 | 1.02e+03 | 687 | 878 |
| 1e+05 | 300 | 272 | 347 | 259 | 325 |
| 1e+06 | 258 | 265 | 278 | 234 | 262 |
| 1e+07 | 448 | 415 | 480 | 399 | 463 |
| 1e+08 | 21.3 | 16.1 | 16.5 | 29.4 | 26.6 |
| 1e+09 | 3.82 | 2.61 | 4.06 | 3.73 | 5.37 |
| 1e+10 | 0.451 | 0.38 | 0.469 | 0.442 | 0.542 |

## Input current density at the strip (fA/√Hz)

| Frequency (Hz) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1e+00 | 1.17e+05 | 9.73e+04 | 1.28e+05 | 1.08e+05 | 1.37e+05 |
| 1e+01 | 3.69e+04 | 3.08e+04 | 4.04e+04 | 3.41e+04 | 4.33e+04 |
| 1e+02 | 1.17e+04 | 9.74e+03 | 1.28e+04 | 1.08e+04 | 1.37e+04 |
| 1e+03 | 3.71e+03 | 3.1e+03 | 4.06e+03 | 3.43e+03 | 4.35e+03 |
| 1e+04 | 1.23e+03 | 1.03e+03 | 1.34e+03 | 1.14e+03 | 1.44e+03 |
| 1e+05 | 444 | 366 | 460 | 432 | 535 |
| 1e+06 | 381 | 358 | 371 | 386 | 427 |
| 1e+07 | 919 | 896 | 1.06e+03 | 826 | 999 |
| 1e+08 | 1.15e+04 | 1.35e+04 | 1.94e+04 | 8.66e+03 | 1.24e+04 |
| 1e+09 | 2.14e+08 | 2.14e+08 | 2.69e+08 | 1.54e+08 | 2.26e+08 |
| 1e+10 | 3.54e+08 | 3.47e+08 | 3.59e+08 | 3.22e+08 | 4.16e+08 |

## Failures

None.
