# The stability bench finds no operating point at ss_cold

With the boosted output sink and folded cascode in the preamplifier, the stability bench stops
at ss_cold: gmin stepping and source stepping fail, the transient operating point ends with
'timestep too small', and every ac run after it has no data, so neither the phase margins nor the
mid-band loop gain is printed there. The noise bench reaches its operating point at the same corner.
The stability bench holds two channels, at 10 pF and 1 pF, with loops opened by 0 V probes. The
cause was not traced further here.
