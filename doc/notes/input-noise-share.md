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
