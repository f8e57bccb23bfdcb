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

| rows, bottom to top | device | fingers a row at commit 2678667 |
|---|---|---|
| 4 | xm4, output sink | 25 |
| 1 | xm4c | 40 |
| 1 | xmrep, replica diode | 1 |
| 2 | xm1, input device, one dummy finger at each end of each row | 70 |
| 2 | xm1c | 50 |
| 1 | xmrm and xmrd, fold-charge mirror, one dummy at each end | 2 and 2 |
| 1 | xm3, folded cascode, in its own n-well on the fold node | 40 |
| 4 | xm2c | 50 |
| 4 | xm2d, fold-charge replica | 50 |
| 10 | xm2, input-branch source, in the vdd n-well | 50 |

In each row the sources run down to a Metal1 bar, the drains are picked up by a Metal2 bar across
the middle of the fingers, and a poly strap with a contact on every finger joins the gates over the
top. Each bar runs on Metal2 to a Metal3 trunk of its net in a channel to the right of the column.
A P+ substrate tie strip lies under and over every NMOS row, and an N+ well tie strip under and over
every PMOS row, so no active area is more than about 6 um from a tie. The core measures
198 by 467 um (92,500 um²) with xm2c, its replica and xm3 at their present widths, and xm2's rows set the column's width.

Rf, the four Rpz units and the four replica units stand upright in one row, with Rf in the middle,
the Rpz and replica units alternating on either side and a shorted dummy at each end. Substrate ties
run along both sides of the row, because the units are 40 um long. The six MIM units of 200 fF (11.49 um
squares, Cf in the middle of the first row of three) sit above the resistor row. Both blocks reach the trunks on
Metal4, so they never meet the Metal2 bars of the column.

## Fold-charge replica

The script reads the sizes from the netlist, so the present ones (xm2c and xm2d at 300 fingers,
xm3 at 60, xm4c at 80, xmrd and xmrm at four) add rows to the same groups. The table and the
capacitances below were taken at commit 2678667 and were not read again at the present sizes.

The replica xm2d has xm2c's finger width, length and count and sits in the rows just above xm2c in
the same n-well, so the overlap, junction and finger coupling that xm2c puts on fold are repeated on
sense. Its gate strap and source bar go to the vdd trunk.

The mirror pair xmrm and xmrd shares one row in the order ABBA. xmrm's drain strips are the two ends
of the row and xmrd's is the middle one, each with a source strip on vss between. Because the row ends
on drain strips, its two dummy fingers stand on their own active 0.42 um away, with gate, source and
drain on vss, so that they stay shorted and drop out of the LVS. xmrd's drain strip rises into the
gate strap in Metal1, so sense reaches its trunk through the strap alone. The script takes a pair
only with equal finger shape, count, gate, source and body, in one row.

The replica cancels the fold charge by the ratio of the capacitances that tie fold and sense to vdd
and the nodes that follow it (src, gcfilt). Magic's wiring capacitance, which holds the PCells'
finger-to-finger coupling, is as follows (devices' overlap and junction capacitances come from the
models, on equal junction areas for xm2c and xm2d):

| net | to vdd, src and gcfilt | in all |
|---|---|---|
| fold | 196.6 fF (108.8 to src, 55.5 to gcfilt, 32.3 to vdd) | 378.8 fF |
| sense | 200.0 fF (192.8 to vdd, 5.2 to src, 2.0 to gcfilt) | 228.6 fF |
| fold over sense | 0.98 | 1.66 |

The rest of fold's wiring goes to g1c (40.6 fF), out (40.2 fF), src1 (34.1 fF), g3 (32.9 fF) and vss
(30.6 fF), and 3.6 fF joins fold to sense directly. xmrm's drain junction on fold (3.4 pm² in its two end
strips) is larger than xmrd's on sense (1.9 pm²). These figures come from
`make layout rules extract` at commit 2678667, read from build/extracted/preamp_core.merged.spice.

## Input coupling

Any capacitance from the input to out or pz adds to Cf. The input's bars therefore lie outermost,
beside the replica's, and reach only as far as Rf and Cf, the MIM bars are 3 um apart, and the
input's trunk is the last one, beside the replica's. This took the input's coupling to pz from 5.2
to 2.1 fF and, at the earlier sizes, raised the core's step at tt from 6.88 to 6.91 mV/fC. Taking
every wiring capacitor out of that extraction gave 7.02 mV/fC, against 7.10 mV/fC on the schematic.

Every port is labelled on its Metal3 trunk.

## Checks

The kit's DRC deck (run by signoff on one thread) finds no error and the LVS matches. The dummy
fingers of xm1 and of the mirror pair and the two dummy units have gate, source and drain on vss and
drop out of the comparison. layout/rules.py measures the latch-up tie distance (LU.b, 20 um) and the wide-metal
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

The figures in this section were taken at the sizes before the second supply structure (Cf of
100 fF, xm2 at 2500 um / 1 um, no replica) and have not been repeated since.

The finger-to-finger Metal1 coupling of the PCells is most of the wiring capacitance on the fold
node, which the schematic does not hold. Magic found 334 fF on the fold node (135 fF to xm2c's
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
margins on the drawn core were not measured. layout/fingers.py now merges the parallel fingers of
the extraction (1,343 fingers into 17 devices at the present sizes, 14 of them named after the
schematic and three sets of dummies), and both configurations simulate the merged netlist.

## Output step of the core

The row of the core's own configuration is the preamplifier's output step per unit charge at
10 pF, 3.5 to 5.25 mV/fC with Cf at 200 fF. The configuration simulates the merged extraction, as
the channel's does, because the core bench on Magic's 1,343 fingers ran more than 20 minutes a
corner without finishing, against 16 s on the merged netlist. With the merged netlist named in the
configuration, `signoff extract` on it copies that netlist instead of running Magic, so a changed
drawing would never reach it. The path is therefore a variable of the configuration, which
`make extract` sets empty.

| corner | schematic | extracted core |
|---|---|---|
| tt | 4.447 mV/fC | 4.425 mV/fC |
| ss_cold | 4.149 mV/fC | 4.127 mV/fC |
| ss_hot | 4.176 mV/fC | 4.148 mV/fC |
| ff_cold | 4.836 mV/fC | 4.812 mV/fC |
| ff_hot | 4.873 mV/fC | 4.851 mV/fC |

The extracted column is from `make layout rules extract` and `signoff run signoff/preamp.toml` at
commit 2678667 (SIGNOFF PASS, with DRC, LVS and the latch-up fault passing), the schematic column from `signoff sim signoff/preamp.toml
core --schematic` at the same commit. The bench's operating point converged only through ngspice's
transient fallback, which signoff notes; the step is measured after 5 us of settling.

At the earlier sizes (Cf of 100 fF) the step was 7.8 to 9.3 mV/fC on the extracted core and the row
stood at 7 to 10.5 mV/fC. Holding vgf with 10 pF in a scratch copy at still earlier sizes raised the
figure at tt from 7.10 to 7.98 mV/fC, so part of the loss from the ideal is charge that reaches the
output through the gate-channel capacitance of Rf while vgf follows.
