# Supply step through the shaper amplifiers

## Failure
With the preamplifier output held by 1 uF in a copy of the supply bench, the 20 mV step still moves
the shaper output by 5.0 mV at tt and 6.9 mV at ss_hot (5.3 mV and 6.8 mV before the noise work),
against about 1 mV for the shaper and follower alone.

## Cause
Both summing nodes step by about -0.9 mV (tt) and -1.1 mV (ss_hot) within 5 ns of the edge and stay
there. The mirror node of each amplifier follows VDD, so the drain of the input device xm1 rises by
20 mV, and its output conductance changes the current by gds1 x 20 mV (about 1 uA). The loop answers
with an input offset of gds1/gm1 x 20 mV. Lowpass1 multiplies that step by its high-frequency noise
gain (1 + Cpz/C1, about 7) and lowpass2 passes the result, so the shaper output shows a 5 mV pulse
about 20 ns after the edge and a 0.6 mV shift after it.

## Attempt
An NMOS cascode on xm1 (18u/0.5u, gate on the sink's filtered bias) cut the held-preamplifier figure
at tt to 1.4 mV, but at ss_hot only 0.34 V is left under the mirror node (1.08 V less Vsg 0.71 V and
0.11 V across the mirror resistor), and the cascode sat at Vds 0.05 V in its linear region, so ss_hot
stayed at 5.5 mV. It also took the lowpass2 phase margin at ff_cold to 45 deg. The mirror resistors
are part of the noise fix, and a mirror at lower Vsg (12u) still left the cascode at 0.09 V. The
cascode is not in the cells, so this figure is not met.

The whole channel on the supply bench moves the shaper output by 36.1 mV at tt, 46.2 mV at ss_cold,
73.9 mV at ss_hot, 34.6 mV at ff_cold and 27.9 mV at ff_hot (38.9 mV at tt before), so the
preamplifier's input branch still carries most of it.
