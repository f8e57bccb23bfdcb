# The preamplifier's mid-band loop gain

The stability bench reads the preamplifier at 10 pF from its voltage-injection run: the open-loop
gain A = -v(pre)/v(gate) under its own feedback network, and the feedback factor
beta = v(in)/v(pre). Its loop_gain_midband is |A| at 1 kHz times |beta| at 10 MHz, that is
A0·Cf/Ctot, against the project's own limit of 50.

## First cut

At tt the figure was 16 (7.6 at ff_hot). A0 was 1421 and beta settles at 0.0112 (1/89) above the
feedback zero, but the open-loop gain fell from 1421 to a shelf near 550 between 100 kHz and
1 MHz, so in the shaper's band the loop gain was 5 to 6, as the design review of the first cut
found.

| Frequency | abs(A) | abs(beta) | abs(A·beta) | Middlebrook loop gain |
|---|---|---|---|---|
| 1 kHz | 1421 | 0.77 | 1097 | 1087 |
| 100 kHz | 1169 | 0.090 | 105 | 67 |
| 1 MHz | 558 | 0.0136 | 7.6 | 4.7 |
| 3.2 MHz | 534 | 0.0111 | 5.9 | 3.5 |
| 10 MHz | 358 | 0.0112 | 4.0 | 2.4 |

## Boosted output sink and folded cascode

With the boosted cascodes and the final shaper values the figure is 95 at tt, 121 at ss_cold,
109 at ss_hot, 74 at ff_cold and 54 at ff_hot, so the row is met at every corner. The table below
was taken at tt before the shaper's final values (figure 113). A0 is now 11,190, but its dominant pole sits near 300 kHz, so the loop gain in the
shaper's band is not much higher than before.

| Frequency | abs(A) | abs(beta) | abs(A·beta) | Middlebrook loop gain |
|---|---|---|---|---|
| 1 kHz | 11,190 | 0.82 | 9192 | 9101 |
| 100 kHz | 9049 | 0.093 | 841 | 574 |
| 1 MHz | 3026 | 0.0131 | 39.7 | 27.0 |
| 3.2 MHz | 1016 | 0.0102 | 10.3 | 7.0 |
| 10 MHz | 325 | 0.0101 | 3.3 | 2.2 |

A0·Cf/Ctot therefore overstates the loop gain that sets the charge gain and the decay constant
for a 25 ns pulse, whose energy lies near 3 to 10 MHz, where the loop gain is 2 to 7.
