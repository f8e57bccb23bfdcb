# Misses at the crossings

The crossings run holds the start-up, stability, supply, pulse and levels benches to their rows
at the seven crossings outside the signoff corners. The full table is in Crossings, under Results.
Besides the rows that miss at the signoff corners as well (the supply step at 24 to 192 mV and
the preamplifier's loop gain at 7 to 20), these miss:

| Crossing | Figure | Value | Limit |
|---|---|---|---|
| ss_bcs_cold | start-up after the 1 ms ramp | 21.7 µs | at most 10 µs |
| ss_bcs_hot | start-up after the 1 ms ramp | 40.8 µs | at most 10 µs |
| ss_bcs_cold | fold cascode margin | −7.7 mV | at least 0 (own) |
| sf | fold cascode margin | −10.5 mV | at least 0 (own) |

The start-up misses come from headroom, not from a stuck generator. The figure is counted from
the supply reaching 90 % of 1.08 V, that is 0.97 V, and on the 1 ms ramp the supply takes another
10 µs for each further 1 %. At ss_bcs_hot the channel draws 80 % of its idle current at 0.97 V and
95 % at 1.01 V. At ss_bcs_cold the preamplifier's start-up branch (st) is still on at 0.97 V
(0.43 V against its 0.15 V off level) and opens near 1.0 V. Every other crossing is within 5 % of
its idle current at 0.97 V, where the figure reads 0.

At ss_bcs_hot the supply step also moves the input-branch current by 36 µA (3.6 mA in all),
against 4.7 µA at tt, and the shaper by 192 mV. That cause was not traced further here.

## After the boosted cascodes and the shaper's final values

The rerun on the merged design meets the loop gain at every crossing. These still miss:

| Crossing | Figure | Value | Limit |
|---|---|---|---|
| ss_bcs_hot | start-up after the 1 ms ramp | 44.5 µs | at most 10 µs |
| ff_wcs_cold | peaking time | 31.7 ns | 18.75 to 31.25 ns |
| ff_wcs_hot | peaking time | 36.5 ns | 18.75 to 31.25 ns |
| ss_bcs_cold | fold cascode margin | −37.4 mV | at least 0 (own) |
| sf | fold cascode margin | −11.8 mV | at least 0 (own) |

The supply step misses at every crossing (18 to 101 mV). The peaking-time misses on worst-case
passives are new and were not traced here.

## Start-up at ff transistors on worst-case passives, cold

The crossings record stopped ngspice after 600 s of wall-clock time, and the start-up run at
ff_wcs_cold on the extracted core went past that limit, so the crossing had no start-up figure.
Runs outside signoff are now bounded by each deck's simulated time alone. With no extraction of
the present cells, the run was repeated on the schematic core (`python3 -m opal_strip.bench
startup ff_wcs_cold FOLDER`, commit 2e54927). It took about a minute and gave a start-up time of
20.8 us and a readiness time of 13.9 us after the 1 us ramp. After the 1 ms ramp the comparator
input is ready when the ramp ends (sensitivity −6.3 mV/V), but the supply current ends the run
6.4 % above its idle level (2.237 mA against 2.103 mA), so start_us prints the run after 90 %
(129.9 us) as a lower bound.
