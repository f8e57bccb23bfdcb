# Operating currents

This file is written by `python3 -m opal_strip.currents` (`make currents`) and is not edited by hand. It was generated on commit f916b32.

Each figure is a device's drain current at the channel's operating point, idle, on the extracted preamplifier core and the other blocks' schematics, read by its instance name in ngspice. The supply row is the whole channel's current from VDD.

| Block | Branch | Device | tt (µA) | ss_cold (µA) | ss_hot (µA) | ff_cold (µA) | ff_hot (µA) |
|---|---|---|---|---|---|---|---|
| preamplifier core | input device | xm1 | 1376.9 | 832.9 | 1522.1 | 1297.8 | 2096.2 |
| preamplifier core | input-branch source | xm2 | 1876.6 | 1172.1 | 2062.4 | 1774.7 | 2813.1 |
| preamplifier core | folded cascode | xm3 | 392.3 | 272.5 | 422.5 | 375.5 | 556.5 |
| preamplifier core | output sink | xm4 | 392.2 | 272.4 | 422.3 | 375.3 | 556.2 |
| preamplifier periphery | fold booster tail | xb3t | 32.5 | 21.2 | 35.5 | 30.8 | 48.4 |
| preamplifier periphery | fold booster follower | xb3s | 29.6 | 18.6 | 32.7 | 28.0 | 45.6 |
| preamplifier periphery | sink booster | xb4 | 14.9 | 9.2 | 16.4 | 14.1 | 22.5 |
| preamplifier periphery | input cascode gate reference | xm1cr | 78.8 | 50.0 | 87.6 | 73.6 | 116.9 |
| bias | output branch | xmpo | 5.1 | 3.6 | 5.7 | 4.8 | 7.3 |
| lowpass 1 | amplifier input | xm1 | 59.0 | 39.6 | 65.9 | 54.7 | 83.8 |
| lowpass 1 | amplifier output | xm7 | 60.7 | 38.1 | 66.8 | 57.7 | 92.1 |
| lowpass 2 | amplifier input | xm1 | 59.7 | 40.4 | 66.7 | 55.3 | 84.8 |
| lowpass 2 | amplifier output | xm7 | 62.5 | 40.6 | 69.1 | 59.1 | 93.3 |
| follower | source follower | xmf | 27.7 | 17.0 | 30.7 | 26.3 | 43.0 |
| channel | supply | VDD | 2652.4 | 1673.0 | 2920.2 | 2505.2 | 3960.6 |

## Failures

None.
