# Pole-zero tail of 3 % with five Rpz units

With five Rpz units against five Cpz units the 16 fC pulse was 3.2 % of its peak 175 ns after the
charge at tt, with a positive tail, and a sixth unit made it worse. The preamplifier decays more
slowly than Rf Cf, because the gate-channel capacitance of the long Rf device and the finite loop
gain add to Cf.

Fix: four Rpz units against five Cpz units make the zero 25 % longer. The residual is 0.5 % at tt
and 1.1 % at ss_hot once the input cascode's gate was also made stiff.

## With the boosted preamplifier

Once the output sink and the folded cascode were boosted, A0·Cf/Ctot rose above 50 and the
preamplifier decays with Rf Cf. The four-unit zero then left a tail of 2.2 to 2.9 % at 175 ns
(tt, ss_cold, ff_cold, ff_hot), because the ratio no longer matched the decay. Five Rpz units for
five Cpz units, the ratio the units give, bring the residual to 0.05 to 0.6 % at every corner on
the schematic, with no tuning at one corner.
