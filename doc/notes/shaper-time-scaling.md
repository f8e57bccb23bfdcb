# Shaper time scaling for the transistor points

The transistor points beside the noise and error model move the peaking time by scaling the
shaper's resistors. Every rppd of lowpass 1 and lowpass 2 (Rd, R1, R2, R3 and both level
resistors) is lengthened by the time scale, and Rd is set so that Rd plus the preamplifier's
closed-loop output resistance (taken as 4 kΩ, its value at 10 pF) scales, because that resistance
is in series with Rd in the differentiator. The capacitors stay. Cpz sits in the drawn core, and
Rpz·Cpz must equal Rf·Cf for the pole-zero cancellation, so scaling capacitors could not reach
the differentiator without redrawing the core. C1, C3 and the 200 fF output load also set each
amplifier's compensation and load, which resistor scaling leaves alone. The stage gains and the
level voltages follow ratios of rppd, so they hold. What moves is the amplifiers' resistive load,
each resistor's thermal current noise, and the DC drop of the pole-zero network's current
through R1.

## Check at tt

Pulse bench at tt on the extracted core with 10 pF, run by `opal_strip.points`:

| Time scale | Rd | Peaking time (ns) | Over scale 1 | Gain (mV/fC) | Change | Shaper baseline (V) |
|---|---|---|---|---|---|---|
| 1 | as drawn | 23.21 | 1 | 21.76 | | 0.410 |
| 0.7 | Rd + 4 kΩ scaled | 18.47 | 0.796 | 21.11 | −3.0% | 0.404 |
| 1.5 | Rd + 4 kΩ scaled | 30.88 | 1.330 | 22.04 | +1.3% | 0.421 |
| 0.7 | Rd scaled alone | 18.80 | 0.810 | 20.26 | −6.9% | 0.404 |
| 1.5 | Rd scaled alone | 30.32 | 1.306 | 22.89 | +5.2% | 0.421 |

Scaling Rd alone changes the first stage's gain R1/(Rd + 4 kΩ) and moved the gain by 7%, so the
series resistance is counted. The baseline moves by 7 to 11 mV because the pole-zero network's
DC current through R1 scales with R1.

## Peaking time does not scale in proportion

The peaking time follows about 15.5 ns times the scale plus 7.7 ns, so a third of it at scale 1
does not come from the shaper's passives. A pulse run at tt with 10 pF that saved each stage's
output shows where it comes from:

| Node | Peak after the charge (ns) | From its input through the passives alone (ns) |
|---|---|---|
| preamplifier output | rises to 50% at 2.9 ns and 90% at 6.6 ns | |
| lowpass 1 output | 15.3 | 10.6, with 13% more amplitude |
| shaper output | 23.3 | 21.9, with 3% more amplitude |

The passive figures filter the simulated waveform of the stage's input through Rd·Cpz = 6.0 ns,
R1·C1 = 7.6 ns and R3·C3 = 6.2 ns (kit values with the MIM perimeter and the rppd end
resistance). The preamplifier's rise and lowpass 1's amplifier set most of the fixed part, and
lowpass 1 also loses 12% of its passive gain. The points therefore record the measured peaking
time beside each time scale, and the model is compared at that peaking time.
