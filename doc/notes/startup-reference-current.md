# Reference current for start-up

The start-up and readiness rows were missed by about a factor of two (18.9 to 22.7 us and 21.5 to 25.6 us against 10 us, CI run of commit 5d11f56), because the preamplifier's reference slewed the gate filters of xm2 and xm2c with its own 10 uA. Those filters hold about 150 pC (xm2's gate of about 80 pF with 9.6 pF through 33 kohm, and about 160 pF through 10 kohm on the cascode's gate), and the reference took 20 to 30 us to move it, while the bias generator had settled within 5 us.

## Fix

The bias block's ib_pre sink is ten units wide (100 uA), and xm2r, xm2cr and xrc are scaled with it, so the reference is 1/20.8 of xm2's width instead of 1/208 and xrc is 1.78 kohm instead of 18.3 kohm. The reference's noise reaches xm2 scaled by the width ratio squared, so ten times the current at a tenth of the ratio gives a tenth of its former noise power there. The filter switches are held closed for 3.7 us (tt) to 6.4 us (ss_hot) after the start-up signal falls, by a weak pull-up into about 2.5 pF followed by two inverters, so they open on one sharp edge once the reference has settled. The cascode's gate settles at 0.34 to 0.73 V over the corners, where a PMOS switch alone is weak or off, so it has an NMOS beside its PMOS switch. xm2's gate keeps only its PMOS switch, because an NMOS there puts a ground-referred junction on a node that must follow VDD.

The power bench gives 3.61 mW at tt on the working copy. The extra 90 uA of reference current costs about 0.11 mW, and the rest of the rise from the 3.34 mW of the CI run of commit 5d11f56 is the settled operating point (the note on the operating point taken before the reference settled).

## What was tried

All runs below are the startup bench on the extracted core and the schematic periphery, one corner a run.

| Variant | tt ready_us | ss_hot ready_us | ss_cold ready_us | ff_hot ready_us |
|---|---|---|---|---|
| 100 uA, hold by the weak pull-up alone (l = 10 um), NMOS switches on both gates | 12.90 | | 8.01 | 7.15 |
| as above, pull-up l = 40 um | 7.79 | 7.98 | 8.26 | 7.23 |
| two inverters after the pull-up (l = 10 um), no NMOS on xm2's gate, xrg 11 kohm | 7.88 | 9.74 | 9.58 | 7.52 |
| as above with xrg at 33 kohm | 7.90 | 9.86 | 9.82 | 7.59 |

With the 40 um pull-up the switches were still partly on 30 us after the ramp at ss_hot, the end of the bench's run, so its figures did not include the release and were not used. xrg at 11 kohm sped the gate of xm2 but raised the supply step at ss_hot from 7.99 to 9.01 mV and at ss_cold from 4.31 to 5.19 mV (supply bench), because xm2's gate then follows the reference's own disturbance, so xrg stays at 33 kohm.

## Readiness

What remains of the readiness time is the preamplifier's output level. While st is high, xswf holds the output on the input, and once it opens the level shift across rf builds up with the preamplifier's decay constant (lowpass 1's output settles with a time constant of about 1.4 us at ss_hot), which the pole-zero network carries to lowpass 1. That sets the 2 to 3 us between the supply current settling and the comparator input settling.
