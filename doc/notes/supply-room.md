# Supply step: room in the input-branch stack

The input-branch stack runs from VDD through the source xm2 and its cascode xm2c to the fold node, then through the folded cascode xm3 to the output and the sink xm4c and xm4 to ground. At 1.08 V every device must keep its own saturation voltage (vdss), and xm3 must keep it at the output's 16 fC peak. The supply step reaches the branch through the lag of src behind VDD times xm2's output conductance, so xm2 needs Vsd above its vdss and xm2c needs enough Vsd for a real cascode gain.

## Stack before and after

The figures are Vds minus the device's own vdss from a 3 µs idle transient of the channel on the schematic core (the same readings as the levels bench). xm3's second figure is taken at the 16 fC peak of the output. "Before" is commit 53484e3 and "after" is the commit that adds this note.

| device | ss_hot before | ss_hot after | ss_cold before | ss_cold after | ss on best-case passives, hot, before | after |
|---|---|---|---|---|---|---|
| xm2 (mV over vdss) | +66 | +42 | +24 | +6 | +61 | +48 |
| xm2 output conductance (mS) | 0.42 | 0.50 | 0.62 | 0.87 | 0.61 | 0.64 |
| xm2c | +27 | +64 | +272 | +246 | −55 | −36 |
| xm2c gm/gds | 21 | 38 | 77 | 86 | 4.3 | 7.1 |
| xm3 idle | +72 | +87 | +14 | +76 | +76 | +100 |
| xm3 at the 16 fC peak | +6 | +20 | −53 | +10 | −6 | +17 |
| xm4 | +65 | +74 | +160 | +171 | +75 | +84 |
| xm4c | +9 | +26 | +28 | +35 | +22 | +46 |
| branch current (mA) | 2.49 | 2.16 | 1.43 | 1.25 | 3.40 | 3.02 |

The room was moved as follows:

- xm2c went from 2000 µm to 3000 µm and xm3 from 400 µm to 600 µm, which lowered their vdss by about 20 and 13 mV at ss_hot.
- The reference xm2r went from 20 µm to 24 µm, which lowers the whole preamplifier's current density by 17 % and with it every vdss in the stack and the input device's Vgs.
- The fold reference was rebuilt from two weighted legs. The single leg of 53484e3 (a diode at the input device's density plus a PTAT drop) rose with temperature much faster than the output's peak and xm3's vdss, so it left xm3 in triode at ss_cold at the peak and gave the hot corners 30 mV too much. Its fold level is now within about 20 mV of the need at every corner.
- xrc went from 23 kΩ to 18.7 kΩ, which moves about 25 mV from xm2 to xm2c.
- The output level shift went from about 50 to 80 mV and xm4c from 400 to 800 µm, because the per-device windows showed xm4 and xm4c both in triode at ff_hot (−3 and −28 mV at 53484e3).

## xm2 alone at ss_hot

A sweep of xm2 alone at ss_hot and 2.76 mA gives its output conductance in mS against Vsd. Its vdss is about 0.20 V and its gm about 26 mS at every size.

| size | 0.22 V | 0.25 V | 0.27 V | 0.30 V | 0.33 V |
|---|---|---|---|---|---|
| 2500 µm / 1 µm | 1.23 | 0.80 | 0.65 | 0.51 | 0.42 |
| 3500 µm / 1.5 µm | 1.14 | 0.69 | 0.54 | 0.41 | 0.33 |
| 4000 µm / 1.5 µm | 1.00 | 0.63 | 0.50 | 0.39 | 0.32 |
| 5000 µm / 2 µm | 0.97 | 0.58 | 0.45 | 0.33 | 0.27 |

5000 µm / 2 µm reaches 0.4 mS at about 0.28 V. A longer L lowers it further but slows the gate filter and the start-up, which already misses. The stack does not leave xm2 0.28 V at ss_hot once xm2c has its 50 mV, so the room went to xm2c first: xm2 sits at 0.23 V with 0.50 mS at ss_hot at 2.16 mA. On ss on best-case passives, hot, the branch draws 40 % more current than at ss_hot (the constant-gm reference scales with the sheet resistance), and the sum of the four vdss in the stack plus the output's peak is then within 20 mV of 1.08 V. xm2c stays 36 mV under its vdss there. That crossing cannot hold every window without a reference whose current does not follow the passives.

## The floor copy at ss_hot

The budget's floor copy of commit 093d565 left 11.6 mV at ss_hot with the cascode gate, the source, the fold charge and the bias made ideal. The copy was not rerun on those cells. The transients of this structure show where such a floor comes from, since each of the following moves with VDD and none is made ideal by the floor copy:

- The output sink's booster output nd and the fold booster's output g3 are loaded by PMOS sources from VDD and jump 1 to 3 mV within the edge. They couple into the output and the fold node through xm4c's gate-drain and xm3's gate-source capacitance.
- The gate of the feedback and pole-zero units (vgf) is fed by a PMOS source and jumps 2 to 2.5 mV, and couples into the input and the output through the units' gate capacitance.
- The input device's current follows the input node, which moves 45 to 53 µV within 1 ns when the output jumps, through Cf.
- The shaper, follower and bias alone gave 3.75 mV at ss_hot at 093d565, and a shaper millivolt is worth twice the charge once Cf is 200 fF.

At 093d565 xm2c was in triode at ss_hot (gm/gds 4.3). With the source made ideal, xm2c's drain then followed its gate through the triode channel, so the fold node took part of the step directly. That path does not exist once xm2c is saturated.

## Attempts with this structure

The figures below are the shaper output's largest deviation after either edge of the supply step. They come from a diagnostic copy of the supply bench on the schematic core, run once with the step and once without, with the second run subtracted to remove the slow idle drift that the bench's 5 µs settling leaves. The bench's own figure (signoff sim, schematic core) is given beside it where it was run.

| attempt | change | tt | ss_hot | ENC at tt |
|---|---|---|---|---|
| 1 (24f309a) | room moved as above; cascode gate filter 150 pF | 9.5 mV (bench 10.8) | 11.2 mV (bench 13.4) | 648 e |
| 2 | replica at 240 µA with a 0.7 ns diode; xm2's gate filter at 110 pF | 4.9 mV | 7.0 mV | 771 e |
| 3 (090474c) | replica at 120 µA with a 1 ns diode; xm2's gate filter back at 9.6 pF | 5.7 mV | 8.0 mV | 676 e |

Attempt 2 was dropped because its MOS capacitor on xm2's gate put 11 % of the output noise power into its gate current and its 240 µA replica source another 4 %. Attempt 3 is the present design.

In attempt 3 at ss_hot the branch moves 0.78 µA 20 ns after the rising edge, against the plan's 0.2 µA. About 0.2 µA of it is src's lag (0.49 mV, 2.5 % of the step) times xm2's 0.5 mS. The rest is xm2's gate lagging VDD by about 30 µV, which gm2 of 23 mS turns into 0.6 µA. That gate lag is src's lag coupled through xm2's own gate-drain capacitance, which is large because xm2 sits only 42 mV over its vdss. At tt the same two terms give 0.16 and 0.35 µA. Within the first 2 ns the replica removes the fold charge before it reaches the output, which halved the shaper's peak at tt, but the fold node still moves 4 to 5 mV and the output 2.3 to 2.5 mV within the edge.

The supply-budget record on the final extracted core (make supply-budget) gives the figures by mechanism at every corner. The row stays listed in the pending file with its best figure. What bounds it is the room at 1.08 V: the branch term needs xm2 at 0.28 V or a gain-boosted source cascode, and both need about 50 mV that the stack at ss_hot does not have with Cf at 200 fF and the present output level.

Since then every bench starts from the settled operating point and the preamplifier's reference runs at 100 µA (the notes on the operating point taken before the reference settled and on the reference current for start-up). On those cells the row gives 3.68 mV at tt, 4.32 at ss_cold, 7.98 at ss_hot, 3.74 at ff_cold and 4.02 at ff_hot (signoff run on a clean clone of commit 281ea77), so only ss_hot misses, and there xm2c sits under the 50 mV over its saturation voltage that the plan asks for. Holding fold 40 mV lower at ss_hot in a diagnostic copy gave 5.76 mV, so the best figure of this structure at ss_hot stays over the row (the note on the levels from the settled operating point).
