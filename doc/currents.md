# Operating currents

This file is written by `python3 -m opal_strip.currents` (`make currents`) and is not edited by hand. It was generated on commit ec9d074.

Each figure is a device's drain current at the channel's operating point, idle, on the extracted preamplifier core and the other blocks' schematics, read by its instance name in ngspice. The supply row is the whole channel's current from VDD.

| Block | Branch | Device | tt (µA) | ss_cold (µA) | ss_hot (µA) | ff_cold (µA) | ff_hot (µA) |
|---|---|---|---|---|---|---|---|
| preamplifier core | input device | xm1 | 1555.6 | 1017.1 | 1758.2 | 1436.2 | 2294.9 |
| preamplifier core | input-branch source | xm2 | 2116.1 | 1422.8 | 2378.6 | 1960.6 | 3080.7 |
| preamplifier core | folded cascode | xm3 | 438.6 | 323.7 | 483.3 | 411.9 | 609.4 |
| preamplifier core | output sink | xm4 | 438.4 | 323.6 | 483.2 | 411.7 | 609.1 |
| preamplifier periphery | fold booster tail | xb3t | 36.7 | 25.7 | 41.1 | 34.1 | 53.2 |
| preamplifier periphery | fold booster follower | xb3s | 33.8 | 23.0 | 38.3 | 31.1 | 50.4 |
| preamplifier periphery | sink booster | xb4 | 16.9 | 11.2 | 19.0 | 15.6 | 24.6 |
| preamplifier periphery | input cascode gate reference | xm1cr | 84.5 | 56.3 | 95.0 | 78.4 | 124.0 |
| bias | output branch | xmpo | 5.1 | 3.6 | 5.7 | 4.8 | 7.3 |
| lowpass 1 | amplifier input | xm1 | 59.0 | 39.6 | 66.0 | 54.7 | 83.8 |
| lowpass 1 | amplifier output | xm7 | 60.7 | 38.1 | 66.8 | 57.7 | 92.1 |
| lowpass 2 | amplifier input | xm1 | 59.7 | 40.4 | 66.7 | 55.3 | 84.7 |
| lowpass 2 | amplifier output | xm7 | 62.4 | 40.5 | 69.0 | 59.1 | 93.2 |
| follower | source follower | xmf | 27.9 | 17.1 | 30.9 | 26.6 | 43.5 |
| channel | supply | VDD | 3014.2 | 2017.7 | 3380.5 | 2799.2 | 4397.8 |

## Failures

None.
