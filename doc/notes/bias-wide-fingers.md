# Wide single fingers in the kit models

## Symptom

A pmos mirror sized W = 48 um, L = 2 um with one finger showed a source-gate voltage about 0.11 V higher than the same device with two fingers at the same current density.

## Cause

The kit pmos model gives a false threshold rise once a single finger is wider than about 16 um (at 0.1 uA/um and L = 1 um the source-gate voltage is 0.36 V at 12 um, 0.41 V at 24 um and 0.47 V at 32 um). The nmos model changes gradually with width (see mirror-finger-width.md), so matched nmos devices in the cell also share one finger width.

## Fix

Every device in the bias cell uses ng so that no finger is wider than 8 um. The bench load prescribed for the ports (W = 20 um, L = 1 um, one finger) is still affected by about 20 mV.
