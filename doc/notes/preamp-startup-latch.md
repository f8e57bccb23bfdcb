# The preamplifier's start-up branch latched on at ff_hot

After the input-branch source and its cascode were resized, every bench at ff_hot stopped with the
start-up node st near 1 V, so the switches across Rf and the gate filters stayed closed. The
comparator that releases st sets one finger of the input-branch source (xm2s) against 15 of the
20 fingers of the diode xmns. xmns ran at 0.07 uA/um, deep in weak inversion, and at ff_hot its
gate sat at 0.09 V, so its own drain-source voltage was only three thermal voltages. xmp, at a
larger drain voltage, then carried as much as the whole diode (14.5 uA each), and the comparator
could not tell the settled source from a starved one.

Fix: xmns, xmp and the pull-down xmpd use 1 um fingers, ten times the density. The diode sits at
0.23 V at ff_hot, xmp carries 0.75 of its current, and st falls to 13 mV at ff_hot.
