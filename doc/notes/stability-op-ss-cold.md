# The stability bench finds no operating point at ss_cold

With the boosted output sink and folded cascode in the preamplifier, the stability bench stops
at ss_cold: gmin stepping and source stepping fail, the transient operating point ends with
'timestep too small', and every ac run after it has no data, so neither the phase margins nor the
mid-band loop gain is printed there. The noise bench reaches its operating point at the same corner.
The stability bench holds two channels, at 10 pF and 1 pF, with loops opened by 0 V probes. The
cause was not traced further here.

The stability bench now ramps its operating point in with optran and takes more iterations, and
reaches it at every corner. The mid-band loop gain is then 95 at tt, 121 at ss_cold, 109 at
ss_hot, 74 at ff_cold and 54 at ff_hot, and the phase margins are 61 to 107 deg. A run of the
bench took several minutes a corner, against about ten seconds before.
