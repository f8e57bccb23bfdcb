# Bias nodes of the preamplifier followed the signal

The open-loop gain of the preamplifier fell from 690 at 10 kHz to 365 at 1 MHz while every bias
node held by an ideal capacitor gave a flat 690. The sink gate sat behind a 100 kohm filter
resistor, so the 0.45 pF Cgd of the 1000 um sink let its drain, which moves with the output,
drive the gate. The cascode gates had the same problem on a smaller scale.

Fix: the sink's gate is driven straight from its diode (5 kohm) with 8 pF to ground, which keeps
the mirror's noise below 1.5 MHz, under the shaper's band. The cascode gate filter is 10 kohm
instead of 100 kohm. The input-branch source keeps its 100 kohm filter, because its noise and
supply step need it.
