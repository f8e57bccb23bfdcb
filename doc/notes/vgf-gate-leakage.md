# Gate leakage of a filter capacitor starved the Rf replica

An NMOS gate capacitor of 1000 um2 on the Rf gate node (vgf) drew about 160 nA of gate current at
0.78 V, out of the 400 nA that feeds the four replica units. The replica's gate voltage fell by
0.1 V, Rf saturated and the preamplifier output rose to 0.69 V.

Fix: the capacitor was removed, since an ideal capacitor there had shown no effect on the loop.
Nodes fed by nanoamperes get no thin-oxide gate capacitance.
