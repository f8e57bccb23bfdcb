# The channel benches on the extracted core ran out of time

Magic extracts the drawn core as 853 single-finger transistors against two dozen devices in the
schematic. On that netlist the pulse bench took 51 s against 5 s, the start-up bench 10 minutes,
and the stability bench at ss_cold had not reached its operating point after more than 6 minutes
(it ramps the operating point in with optran, and each of its eight ac runs does so again).

Fix: layout/fingers.py merges fingers of one type and length on the same gate, bulk and pair of
channel nets into one multi-finger device, sums their widths, finger counts and junction areas
and perimeters, and keeps every parasitic capacitor. The merged device takes its schematic name,
so the noise listing and the saved channel currents find it. signoff/opal_strip.toml gives the
merged netlist as the core's extraction, and signoff checks that it matches the schematic and
holds Magic's capacitance. The pulse bench then takes 16 s and the stability bench 3 minutes at
ss_cold, and the whole signoff run about 7 minutes.
