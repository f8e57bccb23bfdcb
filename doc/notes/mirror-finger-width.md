# Mirror ratios off by a third

The preamplifier's 0.5 mA output sink ran at 0.67 mA although its width was 50 times the reference
device's. The two had the same length and bias but fingers of 20 um and 10 um. The kit's NMOS
model has a strong narrow-width effect in moderate inversion: at L = 2 um and Vgs = 0.26 V a
single 10 um finger carries 0.55 uA/um, a 20 um finger 0.75 uA/um and a 1000 um single finger
1.7 uA/um.

Fix: every mirror is built from one finger width (10 um, the width of the gm/ID tables), and a
ratio is set by the number of fingers. The tables in doc/gmid_tables.md are per 10 um finger.
