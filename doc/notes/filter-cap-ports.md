# Gate filters to VDD were junction capacitors

A 20 mV supply step moved the preamplifier's output by 45 mV within 5 ns. The cascode gate of
the input-branch source followed only 13 mV of the step, so the source's Vsd changed by 6 mV and
its 1.2 mS of gds injected about 7 uA into the fold node. The filter capacitors on that gate and
on the source's gate had been written with the node on the drain terminal (d g s b as node, vdd,
vdd, vdd), which leaves the PMOS off and gives only its drain junction.

Fix: both filter capacitors have the gate on the node and drain, source and body on VDD. The
cascode gate filter went back to 100 kohm into 20 pF, so it follows the supply above 80 kHz. The
shaper output then moved 27 mV at tt instead of 189 mV.
