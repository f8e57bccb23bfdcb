# Shaper peaking time above the window at ss_hot

## Failure
The first cut peaked at 32.1 ns at ss_hot, above the 31.25 ns limit, and at 26.0 ns at tt.

## Cause
The ideal CR-RC2 with the real passives already peaks 0.7 ns after 2 tau because of the Rpz path and the resistor parasitics. The amplifiers then added 2.3 ns at tt and 3.3 ns at ss_hot. Stage 2 sets most of that delay, because its feedback factor is only about 0.2 in band and its loop gain at 14 MHz was only 6 to 8.

## Fix
The amp was made faster. The output device moved to l=0.13u, the current mirror to l=0.25u at gm/ID 6, the compensation to 122 fF with a 3 kohm zero resistor, and the bias filters removed the output coupling. This brought the delay to 1.5 ns at tt and 2.0 ns at ss_hot. The three time constants were then trimmed about 2 % to 11.25 to 11.4 ns, which centres the corners in the window (19.9 ns at ff_cold, 30.2 ns at ss_hot, 24.6 ns at tt).
