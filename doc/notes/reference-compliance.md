# Supply current 7 % low at 90 % of the slow-corner supply

On the 1 ms ramp at ss_hot the channel's current stayed more than 5 % under its idle value until
19 us after the supply passed 90 %. A sweep of the supply showed the whole reference scaling: at
0.97 V the input-branch source carried 8 % and the output sink 7 % less than at 1.08 V. The
preamplifier's reference node (ib) sat at 0.28 V at ss_hot even at 1.08 V, under the 0.35 V that
the bias generator's cascoded sink needs, because the 25 kohm of the self-biased cascode dropped
0.25 V below the diode.

Fix: the resistor is 20 kohm, which lifts ib by 50 mV. The current at 0.97 V is then 4.3 % under
its idle value and the slow ramp settles at once at every corner. The input-branch source keeps
0.2 V across it, at some cost in supply rejection.
