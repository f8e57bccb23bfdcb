# The preamplifier's mid-band loop gain is under 50

The stability bench reads the preamplifier at 10 pF from its voltage-injection run: the open-loop
gain A = -v(pre)/v(gate) under its own feedback network, and the feedback factor
beta = v(in)/v(pre). Its loop_gain_midband is |A| at 1 kHz times |beta| at 10 MHz, that is
A0·Cf/Ctot. At tt it is 16 against the project's own limit of 50.

| Frequency | abs(A) | abs(beta) | abs(A·beta) | Middlebrook loop gain |
|---|---|---|---|---|
| 1 kHz | 1421 | 0.77 | 1097 | 1087 |
| 100 kHz | 1169 | 0.090 | 105 | 67 |
| 1 MHz | 558 | 0.0136 | 7.6 | 4.7 |
| 3.2 MHz | 534 | 0.0111 | 5.9 | 3.5 |
| 10 MHz | 358 | 0.0112 | 4.0 | 2.4 |

A0 is 1421, and beta settles at 0.0112 (1/89) above the feedback zero. The
open-loop gain is not flat up to the loop's crossover, though. It falls from 1421 to a shelf near
550 between 100 kHz and 1 MHz, so in the shaper's band the loop gain is 5 to 6, as the design
review of the first cut found. A0·Cf/Ctot therefore reads about three times higher
than the loop gain that sets the charge gain and the decay constant. The shelf points to a
doublet at the fold node or the output, for example one of the filtered cascode gates (g1c, g3 or
gcfilt) that holds the output resistance at low frequency only. A doublet near 100 kHz would
also leave a slow tail of a few microseconds in the pulse response, which was not checked.

Both readings are recorded: loop_gain_midband follows its definition, and the row stays pending
until the open-loop gain reaches 50·Ctot/Cf across the shaper's band.
