# Supply step through the shaper amplifiers

## Failure
With the preamplifier output held by 1 uF in a copy of the supply bench, the 20 mV step moved the
shaper output by 5.0 mV at tt and 6.9 mV at ss_hot (5.3 mV and 6.8 mV in the first cut), against
about 1 mV for the shaper and follower alone.

## Cause
Both summing nodes stepped by about -0.9 mV (tt) and -1.1 mV (ss_hot) within 5 ns of the edge and
stayed there. The mirror node of each amplifier follows VDD, so the drain of the input device xm1
rises by 20 mV, and its output conductance adds gds1 x 20 mV (about 1 uA) to its current. The loop
answers with an input offset of gds1/gm1 x 20 mV. Lowpass1 multiplies that step by its
high-frequency noise gain (1 + Cpz/C1, about 7) and lowpass2 passes the result, so the shaper output
showed a 5 mV pulse about 20 ns after the edge.

## Fix
A 2.7 pF capacitor from VDD to the filtered gate of the input stage sink (xcs) lifts that gate by
about a quarter of the step, so the sink takes the current that the step adds through xm1's drain,
and the virtual ground holds its level while the gate filter (5 us) relaxes. The shaper output then
moves as below, with the preamplifier output held.

| corner | first cut | now |
|---|---|---|
| tt | 5.3 mV | 2.3 mV |
| ss_cold | 5.8 mV | 1.7 mV |
| ss_hot | 6.8 mV | 3.7 mV |
| ff_cold | 5.1 mV | 2.2 mV |
| ff_hot | 5.3 mV | 2.8 mV |

This is still above 1 mV. What remains is a fast part within 2 ns of each edge, where lowpass1's
output dips by 2 to 3 mV before the loop recovers, and at ss_hot the coupling falls short, because
gds1 is larger there (xm1 is at Vds 0.25 V). The pz node also moves by 0.7 to 1.2 mV with the
preamplifier output held, through the pole-zero network, and sends that through Rd.

## Attempt
An NMOS cascode on xm1 (18u/0.5u, gate on the sink's filtered bias) cut the tt figure to 1.4 mV, but
at ss_hot only 0.34 V is left under the mirror node (1.08 V less Vsg 0.71 V and 0.11 V across the
mirror resistor), so the cascode sat at Vds 0.05 V in its linear region and ss_hot stayed at 5.5 mV.
It also took the lowpass2 phase margin at ff_cold to 45 deg. A mirror at lower Vsg (12u) still left
the cascode at 0.09 V. Tying the bodies of the mirror resistors and of the gate filter resistor to
VDD changed nothing.

The whole channel on the supply bench moves the shaper output by 33.2 mV at tt, 42.9 mV at ss_cold,
70.6 mV at ss_hot, 32.0 mV at ff_cold and 25.5 mV at ff_hot (38.9 mV at tt in the first cut), so the
preamplifier's input branch still carries most of it.
