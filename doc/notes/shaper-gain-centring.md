# Shaper gain centred for the redesigned preamplifier

The comparator input's gain is the preamplifier step per charge times the shaper gain G, the
comparator peak over the step that the preamplifier puts on the pole-zero network. The step is taken
as the exponential fitted to the preamplifier output between 40 and 200 ns after the charge and
extrapolated back to its arrival, so it excludes the preamplifier's own rise and decay. With the
preamplifier step at 0.98/Cf, G = 2.04 puts the comparator at 20 mV/fC. R3 (16.7k) sets G to 2.06 at
tt. The three time constants are (Rd + 4k) Cpz = 8.5 ns, R1 C1 = 8.2 ns and R3 C3 = 8.2 ns.

Figures from the pulse bench (4 fC) at each corner:

| corner | preamplifier step x Cf / Q | G | follower gain | peaking time (ns) | comparator at 0.98/Cf (mV/fC) |
|---|---|---|---|---|---|
| tt | 0.817 | 2.056 | 0.858 | 24.2 | 20.2 |
| ss_cold | 0.732 | 1.998 | 0.863 | 29.5 | 19.6 |
| ss_hot | 0.693 | 2.030 | 0.846 | 29.2 | 19.9 |
| ff_cold | 0.915 | 1.987 | 0.868 | 20.2 | 19.5 |
| ff_hot | 0.794 | 2.008 | 0.850 | 20.7 | 19.7 |

The follower gain is the comparator peak over the shaper peak. Its body effect (bulk on ground) sets
it between 0.85 and 0.87. With the present preamplifier (0.69 to 0.92) the comparator reads 14.1 to
18.2 mV/fC, so the channel bench falls under 16 mV/fC at ss_cold, ss_hot and ff_hot until the
preamplifier reaches its charge gain.
