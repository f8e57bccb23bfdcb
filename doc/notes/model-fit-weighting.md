# Model fit: log residuals pulled the densities off the shaper's band

The first fit of the noise model minimised the logarithm of fitted over simulated input density,
each frequency weighted by its share of the output noise power. On the extracted core at tt
(model bench, three runs at 2, 10 and 20 pF) the model's ENC came out 7.8 % over the transistors'
at 10 pF and 20.4 % off at 2 pF, with the 1/f density fitted to zero.

The input-referred density rises 10⁴ times over any three-term form above 300 MHz, where the
preamplifier's closed loop has rolled off and the shaper's own noise is divided by a falling
gain, and below 30 kHz, where the linear-region Rf and Rpz units add 1/f current noise. Those
points carry well under 1 % of the noise power each, but a logarithm of 10⁴ is 9, so they pulled
the fit up through the 10 to 30 MHz band that carries the noise.

The fit now minimises the relative error of the density itself, weighted the same way. Since
ENC² is the share-weighted sum of the densities, that error maps onto the ENC directly, and an
out-of-form point can cost at most its own share. The same runs then gave 0.6 % at 10 pF and
2.5 % at 2 pF, with a 1/f corner near 3.6 MHz.
