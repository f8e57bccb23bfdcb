# The input device carries a small share of the output noise power

The noise bench writes each device's share of the output noise power (noise_shares.txt in its
run folder). In the first cut the input device xchan.xpre.xcore.xm1 carried 14.4 % at tt against
the project's own limit of 50 %, with an ENC of 817 e in all. The device totals add up to the
integrated output noise within 0.06 %.

| Source | Share of output power at tt (%) |
|---|---|
| xpre.xcore.xm2 (input-branch source) | 16.4 |
| xpre.xcore.xm1 (input device) | 14.4 |
| xlp2.xml and xlp1.xml (level sinks at the summing nodes) | 14.8 |
| xpre.xcore.xm4 and xpre.xbias.xm4r (output sink and its reference) | 7.0 |
| xlp1.xr1 and xlp2.xr2 | 6.6 |
| xpre.xbias.xcn4, xrg and xcgc (bias filters) | 6.3 |

By block, the preamplifier core makes 36.7 %, its bias 14.3 %, lowpass 1 22.1 % and lowpass 2
25.7 %.

With the boosted output sink and folded cascode, ENC at tt is 749 e and the input device carries
15.5 % (11.8 % at ff_hot). The input-branch source xm2 has grown to 22.2 %, and the preamplifier
core makes 43.7 %, its bias 15.9 %, lowpass 1 18.3 % and lowpass 2 21.3 %. The row stays pending while the other sources are cut.

## Attempts

| attempt | change | ENC at tt | input device's share |
|---|---|---|---|
| first cut | | 817 e | 14.4 % |
| 1 | shaper: resistor level sinks, gain moved into lowpass 1, degenerated amplifier mirrors | 624 e (with the first-cut preamplifier) | not listed |
| 2 | preamplifier alone: xm2 out of triode, MIM gate filters, boosted sink and folded cascode | 749 e (with the first-cut shaper) | 15.5 % |
| 3 | both together, shaper recentred, MIM reference and fold reference filters, extracted core | 612 e (CI run of commit a783e34, extracted core) | 26.5 % (24.9 % at ss_hot) |

In that listing at tt the input-branch source xm2 makes 38.0 % (377 e) against the input
device's 26.5 % (315 e), the output sink xm4 6.7 % and its reference diode 5.3 %. xm2 runs at
gm/ID near 10 with 1/f noise on 2500 um² of gate, and its 100 kohm gate filter adds 2.2 %. The
next step is a longer xm2 (four times the gate area at the same density) with a 1 Mohm filter,
which must keep the source cascode's room at ss_hot.
