# Bias generator start-up deadlock

## Symptom

In the first fully cascoded cut of the bias generator the outputs reached 1 % of their final value only 5 to 6 us after VDD reached 90 % at ss_cold, and 4.4 us at ss_hot, against a limit of 3 us.

## Cause

The cascode gate voltages came from separate bias branches that were themselves fed by the core, so the core and its cascode biases could only turn on together. The start-up device sat between the pmos mirror gate and the nmos mirror gate. It shared charge between them but supplied no current, because the pmos cascodes were still off. The core then crept out of the low-current state on leakage.

## Fix

The nmos cascode gates are now taken from the core's own diode branch, where rppd resistors lift vca and vca2 above vna. The pmos cascode bias is fed by a copy of the core nmos. The start-up device sources current from VDD into vca2, so it turns on every part of the loop at once.
