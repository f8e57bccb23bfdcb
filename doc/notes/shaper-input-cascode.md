# Cascode on the shaper amplifier's input device

## Failure
With Cf at 200 fF every shaper millivolt is worth twice the charge, and the shaper, follower and
bias alone moved the channel output by 1.76 mV (tt), 1.60 mV (ss_cold), 3.19 mV (ss_hot),
1.87 mV (ff_cold) and 2.41 mV (ff_hot) for the 20 mV supply step, against 1 mV. The figure is the
supply bench's shift_mv in the supply budget's output copy (the preamplifier output held at its
operating value), run on the schematic core at commit 53484e3.

## Cause
The input device xm1 had its drain on the mirror node, which follows VDD, and its output
conductance (62 uS at ss_hot, gm/gds of 16 at Vds 0.25 V) turned the step into an input offset.
The 2.7 pF capacitor from VDD to the sink gate (xcs) cancelled this at tt but not at ss_hot. An
earlier cascode with its gate on the sink's filtered bias sat in triode at ss_hot, because the
mirror node was only 0.25 V above ground there (xm3 at 10 uA/um dropped 0.71 V).

## Fix
- xmc (36 um / 0.5 um, 1.7 uA/um like xm1) is placed between xm1 and the mirror node.
- Its gate (ncas) comes from a replica diode at the same density over 28k, fed with 5 uA from the
  amplifier's PMOS bias, so xm1's drain sits at I x R. That voltage rises with temperature as xm1's
  saturation voltage does. 1.35 pF from ncas to ground holds the gate while the mirror step
  couples in through xmc's gate-drain capacitance; without it ncas jumped 6 mV at each edge and
  the shift at tt was 3.3 mV.
- xm3 and xm4 are three times wider (18 um / 0.25 um), which lifts the mirror node by about
  0.14 V at ss_hot.
- The sink (xm5, twelve units) and its bias diode (xmn, two units) are repeated instances, so each
  unit draws its own mismatch.

Operating points from a 300 ns idle transient on the schematic core (lowpass 1, lowpass 2 within
1 mV of it):

| corner | xm1 Vds | xm1 vdss | xmc Vds | xmc vdss | mirror node |
|---|---|---|---|---|---|
| ss_cold | 0.121 V | 0.108 V | 0.321 V | 0.105 V | 0.442 V |
| ss_hot | 0.190 V | 0.154 V | 0.197 V | 0.154 V | 0.386 V |

xm1 has only 13 mV over its saturation voltage at ss_cold. A smaller I x R would give xmc less
than its saturation voltage at ss_hot, so the two corners share the room that the mirror leaves.

## Supply capacitor on the sink gate
With the cascode and no xcs the shift was 3.29 mV at tt and 2.80 mV at ss_hot, because the step
still adds current through xm4's output conductance and through the cascode. xcs now is 0.9 pF.

| xcs | tt | ss_hot |
|---|---|---|
| none | 3.29 mV (2.50 mV with the ncas capacitor) | 2.80 mV |
| 0.6 pF | 2.0 to 2.3 mV | 2.0 to 2.3 mV |
| 0.9 pF | 1.81 mV | 2.15 mV |
| 2.7 pF | 3.10 mV | not run |

These were run on the lowpass stages of commit 53484e3 (before the gain change).

## Result and what remains
After the gain change (lowpass 1 at 9.3, lowpass 2 at 1.73), at commit 8509723, the shaper,
follower and bias alone give 1.85 mV (tt), 1.94 mV (ss_cold), 2.07 mV (ss_hot), 1.75 mV
(ff_cold) and 1.88 mV (ff_hot), so the 1 mV aim is still missed at every corner. The shaper gain
is now about 1.8 times that of the runs before, so per unit of gain the coupling fell at every
corner, and by about 2.7 times at ss_hot.

The remainder at tt is a fast part. The mirror node lags VDD by about 2.8 mV at the end of the
1 ns edge and then overshoots, so xm4's gate-source voltage steps and node high jumps by 3 mV;
the shaper output moves by -0.85 mV 2 ns after the rising edge and by -0.9 mV 20 ns after it. The
summing nodes keep a standing step of +0.2 mV, and ncas moves 0.3 to 0.8 mV over 2 us through the
output conductance of its 5 uA source. The bias lines (pgate, the ib ports) follow VDD within
0.15 mV after 5 ns.

Figures come from `python3 /tmp/shaper/budget.py CORNER output`, a scratch script that runs the
supply budget's whole and output copies (opal_strip.supply_budget, deck with the schematic core,
kit.leaf_cells(extracted=False)) one corner at a time.

## Attempt on the fast part
A 400 fF capacitor from VDD to the mirror node makes the mirror follow the edge, and the shift fell
to 1.25 mV at tt and 1.45 mV at ss_hot. It also puts the mirror pole near 0.3 GHz, under the
amplifier's gain-bandwidth product, and the stability bench at tt dropped one loop's phase margin
from 60 deg to 40 deg, so it was not kept. 96 fF in the same place, and 400 fF from VDD to the
mirror resistors' lower ends (s3, s4), changed little (2.53 mV and 1.76 mV at tt).
