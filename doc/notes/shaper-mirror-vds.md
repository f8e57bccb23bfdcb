# Shaper bias mirrors copied at unequal drain voltages

## Failure
In the first cut the virtual grounds of both stages sat 27 to 32 mV above the preamplifier baseline at every corner, and the two stages drew about 30 % more supply current than planned. The input device carried 54 uA instead of 40 uA.

## Cause
The bias PMOS mirrors used l=0.25u, and lowpass1 and lowpass2 re-mirrored their ib current through an NMOS at l=2u into the ib port of the amp. The copies ran at drain voltages 0.3 to 0.7 V away from their diodes, and these short PMOS and the halo-implanted NMOS have an Early voltage of only 2 to 4 V, so each copy came out 10 to 35 % high. The errors multiplied down the chain into the input device, whose Vgs rose with its current density.

## Fix
Every PMOS bias device now uses l=0.5u with 5.4 um fingers. The NMOS re-mirror into the amp was removed, so the ib port of each lowpass goes straight to the diode of its amp, and the level-sink PMOS reads that diode. The NMOS diode that biases the input-stage sink runs at the same Vgs as the sink drain (node high). The input device uses 10 um fingers, as the gm/ID tables do, because narrower fingers raised its Vgs by 11 mV. The remaining offset is -5 to +14 mV.
