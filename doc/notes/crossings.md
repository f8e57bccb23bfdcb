# Misses at the crossings

The crossings run holds the start-up, stability, supply, pulse and levels benches to their rows
at the seven crossings outside the signoff corners. The full table is in Crossings, under Results. The misses, other than the rows that already miss at the signoff corners:

| Crossing | Figure | Value | Limit |
|---|---|---|---|
| ss_bcs_cold | start-up after the 1 ms ramp | 21.7 µs | at most 10 µs |
| ss_bcs_hot | start-up after the 1 ms ramp | 40.8 µs | at most 10 µs |
| ss_bcs_hot | supply step at the shaper | 192 mV | at most 5 mV |
| ss_bcs_cold | fold cascode margin | −7.7 mV | at least 0 (own) |
| sf | fold cascode margin | −10.5 mV | at least 0 (own) |

Slow transistors on best-case passives are the worst crossing. At ss_bcs_hot the supply step moves the input-branch
current by 36 µA (3.6 mA in all), against 4.7 µA at tt. Neither cause was traced further here.
The supply step misses at every crossing (24 to 192 mV), and the preamplifier's loop gain is 7 to
20 against the project's own 50.
