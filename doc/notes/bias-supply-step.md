# Supply step on the bias outputs

## Symptom

In early cuts a 20 mV step on VDD moved the sink currents by 3.5 to 11 nA once settled, against a limit of 4 nA.

## Cause

Two paths were found. The core nmos that drains into the pmos diode node sees the full supply step, and a single cascode with an intrinsic gain of about 30 left a visible drain-voltage change on it. When the pmos diode was left without a cascode, the small tracking error of the pmos cascode bias (about 1.4 mV per 20 mV) no longer cancelled between the two mirror halves.

## Fix

The diode branch has a second nmos cascode (xmncb2), the pmos diode keeps its cascode (xmpcb) so the bias error is common to both halves, and the pair ratio was raised from 4 to 8, which lowers the loop gain from 0.59 to 0.5 and with it the amplification of any residual error. The settled change is now at most 3.4 nA (ss_hot), of which about 1.8 nA comes from the finite output resistance of the sink.
