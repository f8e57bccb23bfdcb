# Drawn preamplifier core

The preamplifier core is drawn by layout/preamp.py, which reads every device's w, l and ng (and each
MIM unit's w and l) from the core's schematic by instance name, so only placement and wiring live in
the script. The kit's PCells draw the devices, one at a time. `make layout` writes
build/gds/preamp_core.gds, `make rules` runs the project's own checks on it, and
`make doc/layout.png` draws the picture.

## Floor plan

Every transistor sits in one column, NMOS at the bottom and PMOS above, with one row of fingers per
PCell. A device with more fingers than fit in a row is split into rows of nearly equal size, which
the LVS merges back as parallel devices. The rows are ordered so that the fold node (the drains of
xm1c and xm2c and the source and well of xm3) and the input's drain (between xm1 and xm1c) join
neighbouring rows.

| rows, bottom to top | device | fingers a row at the present sizes |
|---|---|---|
| 4 | xm4, output sink | 25 |
| 1 | xm4c | 40 |
| 1 | xmrep, replica diode | 1 |
| 2 | xm1, input device, one dummy finger at each end of each row | 70 |
| 2 | xm1c | 50 |
| 1 | xm3, folded cascode, in its own n-well on the fold node | 40 |
| 4 | xm2c | 41 and 42 |
| 5 | xm2, input-branch source, in the vdd n-well | 50 |

In each row the sources run down to a Metal1 bar, the drains are picked up by a Metal2 bar across
the middle of the fingers, and a poly strap with a contact on every finger joins the gates over the
top. Each bar runs on Metal2 to a Metal3 trunk of its net in a channel to the right of the column.
A P+ substrate tie strip lies under and over every NMOS row, and an N+ well tie strip under and over
every PMOS row, so no active area is more than about 6 um from a tie. The core measures
136 by 270 um (36,900 um²).

Rf, the four Rpz units and the four replica units stand upright in one row, with Rf in the middle,
the Rpz and replica units alternating on either side and a shorted dummy at each end. Substrate ties
run along both sides of the row, because the units are 40 um long. The six MIM units (Cf in the
middle of the first row of three) sit above the resistor row. Both blocks reach the trunks on
Metal4, so they never meet the Metal2 bars of the column.

Any capacitance from the input to out or pz adds to Cf. The input's bars therefore lie outermost,
beside the replica's, and reach only as far as Rf and Cf, the MIM bars are 3 um apart, and the
input's trunk is the last one, beside the replica's. This took the input's coupling to pz from 5.2
to 2.1 fF and, at the earlier sizes, raised the core's step at tt from 6.88 to 6.91 mV/fC. Taking
every wiring capacitor out of that extraction gave 7.02 mV/fC, against 7.10 mV/fC on the schematic.

Every port is labelled on its Metal3 trunk.

## Checks

The kit's DRC deck (run by signoff on one thread) finds no error and the LVS matches. The dummy
fingers of xm1 and the two dummy units have gate, source and drain on vss and drop out of the
comparison. layout/rules.py measures the latch-up tie distance (LU.b, 20 um) and the wide-metal
spacing rules of the kit's deck, with the kit's widths and parallel runs:

| layer | space | beside lines wider than | over a parallel run above |
|---|---|---|---|
| Metal1 | 0.22 um | 0.3 um | 1 um |
| Metal1 | 0.6 um | 10 um | 10 um |
| Metal2 to Metal5 | 0.24 um | 0.39 um | 1 um |
| Metal2 to Metal5 | 0.6 um | 10 um | 10 um |
| TopMetal2 | 5 um | 5 um | 50 um |

A tie is P+ active outside every n-well that carries a contact. The distance is taken by an
octagonal sizing of the ties, as in the kit's deck.

## Failures on the way

The first drawing had four DRC faults. The single-finger replica's gate strap was 0.3 um long and
broke the Metal1 area rule (M1.d), so the strap is now at least 0.4 um long. The poly strap ended
at the last 0.25 um finger's edge and left 0.045 um around the end contact (Cnt.d), so it now runs
0.1 um past the end contacts. The resistor row had no tie within 20 um of the middle of its units
(LU.b, 11 places, also found by layout/rules.py), which the tie columns beside the row mend. The
TopMetal1 strap over the MIM units was 1.3 um from their top plates (TM1.b), and now sits 2.3 um
away.

## Extracted against schematic

The finger-to-finger Metal1 coupling of the PCells is most of the wiring capacitance on the fold
node, which the schematic does not hold. Magic finds 334 fF on the fold node (135 fF to xm2c's
source, 40 fF to the input cascode's gate, 37 fF to the output, 33 fF to the input's drain) and
212 fF on the input's drain (102 fF to vss, 39 fF to the input cascode's gate, 37 fF to the input
gate). Fewer, wider fingers in xm1c, xm2c and xm3 would lower it.

| figure | corner | schematic | extracted core |
|---|---|---|---|
| gain at the shaper output | tt | 23.42 mV/fC | 22.45 mV/fC |
| peaking time | tt | 28.01 ns | 29.18 ns |
| ENC | tt | 604.6 e rms | 617.5 e rms |
| ENC | ss_hot | 668.8 e rms | 680.0 e rms |
| phase margins, four loops | ff_cold | 61.3 to 97.1 deg | not measured |
At tt the gain falls by 4.1 % and the ENC rises by 2.1 %, so the rise comes from the lower gain and
not from more noise. The peaking time grows by 1.2 ns.

The extracted core holds 859 devices, one a finger, against 24 in the schematic, so each bench runs
about ten times longer on it. Before the input cascode and the source cascode were widened, the
pulse bench took 51 s against 5 s at tt, the stability bench 2.5 minutes against 10 s at ff_cold,
and the start-up bench 10 minutes against 33 s at tt (7.22 us against 7.21 us), on a machine
shared by four workers. The start-up bench is allowed 20 minutes. With the present sizes and the
stability bench that ramps its operating point, the stability bench at ff_cold ran 4.8 minutes on
the schematic and did not finish within signoff's 30 minutes on the extracted core, so its phase
margins on the drawn core are not measured. Merging the parallel fingers of the extraction before
simulation, or more time for that bench, is needed before a whole sign-off run.

## Output step of the core

The row of the core's own configuration is the preamplifier's output step per unit charge at
10 pF. It stays under the 10 mV/fC of 100 fF alone:

| corner | schematic | extracted core |
|---|---|---|
| tt | 8.63 mV/fC | 8.51 mV/fC |
| ss_cold | 7.89 mV/fC | 7.81 mV/fC |
| ss_hot | 7.97 mV/fC | 7.89 mV/fC |
| ff_cold | 9.34 mV/fC | 9.16 mV/fC |
| ff_hot | 8.99 mV/fC | 8.80 mV/fC |

The row is 7 to 10.5 mV/fC. Before the input cascode was lengthened to 1 um and the source cascode
doubled, the step was 6.4 to 7.6 mV/fC on the schematic (7.10 at tt), and the row stood at 5.5 to
8.5 mV/fC, which the present core exceeds at three corners. At those sizes, holding vgf with 10 pF in
a scratch copy raised the figure at tt from 7.10 to 7.98 mV/fC, so part of the loss is charge that
reaches the output through the gate-channel capacitance of Rf while vgf follows. The rest was not
split further, and the finite loop gain at 10 pF and the reset's decay during the 20 ns rise are the
likely parts. The larger loop gain of the present core is consistent with that.
