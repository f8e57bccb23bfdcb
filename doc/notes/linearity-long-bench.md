# Spacing and step of the long linearity bench

The long linearity bench puts 16 hits into one transient, so each hit must start from a settled
channel. The shaper output is within 2 % of its peak 175 ns after a hit, but the preamplifier's
output decays with Rf·Cf, and the pole-zero network cancels that decay only as well as its units
match. What is left drifts the shaper's baseline slowly. Every hit is measured against the mean
level over the 500 ns before it, so the figure that matters is how far the level still moves
between that window and the next peak.

One 16 fC hit was run on the extracted core at tt and ss_hot (the corner with the largest
residual) and followed for 8 µs. The table gives, against the time after the hit, the shaper
output's distance from its baseline, the preamplifier output's distance from its idle level, and
the error that the first hit's remains would put on a second hit's peak arriving then, measured
against the 500 ns before it, as a share of the 16 fC peak.

| Corner | After | Shaper from baseline | Preamplifier from idle | Error on the next peak |
|---|---|---|---|---|
| tt | 175 ns | −0.24 mV (−0.068 %) | 63.3 mV | window overlaps the hit |
| tt | 1 µs | −0.074 mV | −0.14 mV | 0.0057 % |
| tt | 2 µs | −0.063 mV | −0.22 mV | below 0.0001 % |
| ss_hot | 175 ns | 1.35 mV (0.44 %) | 92.0 mV | window overlaps the hit |
| ss_hot | 1 µs | −0.23 mV | 4.4 mV | 0.0070 % |
| ss_hot | 2 µs | −0.19 mV | −0.70 mV | 0.0002 % |

The 16 fC peak was 348 mV at tt and 309 mV at ss_hot. The shaper keeps a slow undershoot of about
0.06 % (tt) and 0.07 % (ss_hot) of the peak for several microseconds, which the baseline window
takes out.

The hits are 2 µs apart. At 1 µs the baseline error is already under 0.01 %, but at ss_hot the
preamplifier is still 4.4 mV above its idle level, so the next hit would start higher on its
transfer curve. At 2 µs the preamplifier is within 1 mV of idle at both corners and the baseline
error is under 0.001 % of the peak, far below the INL being measured. The transient is then 37 µs
long.

## Step

The first runs took the 2 ns maximum step of the linearity bench. At that step the deviations
from the line scattered by about 0.04 % of full scale from one hit to the next, and the gain read
high. The same deck at tt with smaller maximum steps gave:

| Maximum step | INL (%) | Slope of the line (mV/fC) | Gain at 4 fC (mV/fC) | Run time |
|---|---|---|---|---|
| 2 ns | 0.147 | 21.777 | 21.825 | 33 s |
| 1 ns | 0.108 | 21.701 | 21.757 | 55 s |
| 0.5 ns | 0.108 | 21.661 | 21.705 | 91 s |
| 0.2 ns | 0.110 | 21.641 | 21.688 | 247 s |

The gain falls roughly in proportion to the step, so it is about 0.7 % high at 2 ns and 0.15 % high
at 0.5 ns. The long bench takes a 0.5 ns step, where the INL is within 0.003 % of the 0.2 ns
figure and the deviations form one smooth bow. The signoff benches keep their own steps (2 ns in
the linearity and channel benches, 1 ns in the pulse bench), so their gains carry an error of the
same kind, a few tenths of a percent, well inside the 20 % window.
