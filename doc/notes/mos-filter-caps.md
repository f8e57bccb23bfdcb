# PMOS filter capacitors near ground gave a quarter of their area capacitance

The first preamplifier cut decoupled the low bias nodes (g3 near 0.2 V, the sink gate near
0.26 V) with PMOS devices whose gate is the node and whose well, source and drain are at ground,
expecting accumulation. The kit model gives about 0.26 pF per 100 um2 there against 1.1 pF in
inversion, because the p+ gate's flat-band voltage leaves the well depleted at 0.2 V. The nodes
then followed the output through Cgd and the open-loop gain fell from 690 to 490 at 100 kHz.

Fix: nodes near ground use NMOS gate capacitors (gate on the node, source, drain and body on
ground), which give 0.7 pF per 100 um2 at 0.2 V and 1.2 pF at 0.9 V. Nodes referred to VDD use
PMOS gate capacitors to VDD in inversion.
