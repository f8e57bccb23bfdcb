# Level windows from each device's own saturation voltage

The levels bench used to allow every saturated device of the preamplifier core a flat 0.1 V.
That allowance passed the source cascode (xm2c) at ss_hot on the extracted core while it sat in
triode (0.120 V across it against a saturation voltage of 0.176 V, gm/gds near 4). Each core
device's window is now its Vds less its own saturation voltage (vdss), both read from the kit's
model at every time point, and the source cascode must hold 50 mV more than vdss. The kit's PSP
gives a PMOS's vds and vdss as source-to-drain values, positive in saturation, so one expression
serves both types. A non-positive vdss voids the run. Beside the margins the bench prints the
source cascode's gm/gds, Vds and vdss and the source's output conductance, each averaged over
the idle stretch before the hit.

The extraction cannot be made on the present cells, because the layout script has no place for
the replica (xm2d, xmrd, xmrm), so `signoff sim` reports the row as not measured. The figures
below are from `python3 -m opal_strip.bench levels CORNER FOLDER` on the schematic core, commit
f60fd09.

| Window (mV) | tt | ss_hot |
|---|---|---|
| source cascode, xm2c (50 mV over vdss) | 225.7 | −37.3 |
| source, xm2 | 44.7 | 63.4 |
| folded cascode, xm3 | −1.7 | 12.8 |
| sink cascode, xm4c | −2.8 | 5.6 |

| Operating point | tt | ss_hot |
|---|---|---|
| xm2c gm/gds | 75.1 | 19.5 |
| xm2c Vds (mV) | 437.2 | 202.7 |
| xm2c vdss (mV) | 152.6 | 181.4 |
| xm2 output conductance (mS) | 0.58 | 0.43 |

At ss_hot the source cascode keeps 21 mV over its saturation voltage at idle (29 mV short of the
50 mV) and 13 mV at the hit, and its gm/gds of 19.5 is short of the 70 that the lag budget asks.
At tt the sink cascode is 2.6 mV under its saturation voltage already at idle, and the folded
cascode, 70 mV over it at idle, falls 1.7 mV under it 40 ns after the 16 fC hit. The levels row is
missed at both corners.
