# Operating currents

This file is written by `python3 -m opal_strip.currents` (`make currents`) and is not edited by hand. It was generated on commit 769c2b7.

Each figure is a device's drain current at the channel's operating point, idle, on the extracted preamplifier core and the other blocks' schematics, read by its instance name in ngspice. The supply row is the whole channel's current from VDD.

| Block | Branch | Device | tt (µA) | ss_cold (µA) | ss_hot (µA) | ff_cold (µA) | ff_hot (µA) |
|---|---|---|---|---|---|---|---|
| preamplifier core | input device | xm1 | 1964.1 | 1269.3 | 2202.2 | 1803.0 | 2918.7 |
| preamplifier core | input-branch source | xm2 | 2476.1 | 1645.6 | 2763.4 | 2282.6 | 3635.6 |
| preamplifier core | folded cascode | xm3 | 511.6 | 376.1 | 560.8 | 479.2 | 716.5 |
| preamplifier core | output sink | xm4 | 511.4 | 375.9 | 560.7 | 478.9 | 716.2 |
| preamplifier periphery | fold booster tail | xb3t | 44.5 | 32.8 | 48.3 | 41.9 | 62.0 |
| preamplifier periphery | fold booster follower | xb3s | 40.9 | 29.8 | 44.6 | 38.4 | 57.5 |
| preamplifier periphery | sink booster | xb4 | 19.8 | 13.2 | 22.2 | 18.3 | 29.1 |
| preamplifier periphery | input cascode gate reference | xm1cr | 99.5 | 66.3 | 110.9 | 91.9 | 146.4 |
| bias | output branch | xmpo | 5.1 | 3.6 | 5.7 | 4.8 | 7.3 |
| lowpass 1 | amplifier input | xm1 | 60.0 | 40.5 | 67.3 | 55.7 | 85.4 |
| lowpass 1 | amplifier output | xm7 | 61.6 | 39.3 | 67.8 | 58.5 | 92.8 |
| lowpass 2 | amplifier input | xm1 | 60.4 | 40.9 | 67.8 | 56.0 | 85.8 |
| lowpass 2 | amplifier output | xm7 | 62.4 | 40.5 | 69.0 | 59.1 | 93.3 |
| follower | source follower | xmf | 27.8 | 17.1 | 31.0 | 26.4 | 42.8 |
| channel | supply | VDD | 3207.5 | 2134.4 | 3573.0 | 2968.3 | 4702.1 |

## Failures

None.
