# Levels from the settled operating point

Once every bench started from the settled operating point (the note on the operating point taken before the reference settled), the levels row missed at two corners. At ss_hot the source cascode xm2c keeps only 18 mV over its saturation voltage at the 16 fC peak against the window's 50 mV (margin -32.2 mV), and at ff_hot the sink cascode xm4c sat 2.2 mV under its saturation voltage at idle. Both figures are from the levels bench on the extracted core at commit ec9d074 without its level-shift change, one corner a run.

## Stack at ss_hot

At ss_hot and 1.08 V the input branch and the folded cascode share the supply as follows (idle, and the folded cascode at the 16 fC peak, from the same run).

| Device | Vsd (mV) | Saturation voltage (mV) | Over it (mV) | Window (mV) |
|---|---|---|---|---|
| xm2 | 233 | 193 | 40 | 0 |
| xm2c | 182 at the peak | 164 | 18 | 50 |
| xm3 | 212 at the peak | 151 | 61 | 0 |

The output's peak sits at 443 mV. So 69 mV are left over the three windows at ss_hot, but xm2 and the folded cascode hold them, not xm2c.

## Attempt 1: larger level shift

xmdc's length went from 7 um to 6.3 um, which raises the current through rf by 11 % and the output's idle level by about 7 mV at tt and 10 mV at ff_hot. The fold reference does not move with it, so the room comes out of the folded cascode.

| Margin (mV) | tt | ff_cold | ff_hot |
|---|---|---|---|
| sink cascode, before | 3.3 | 12.0 | -2.2 |
| sink cascode, after | 8.6 | 17.6 | 7.0 |
| folded cascode, before | 43.2 | 16.0 | 26.7 |
| folded cascode, after | 37.4 | 9.6 | 15.7 |

The windows hold at tt, ss_cold, ff_cold and ff_hot with it, and ss_hot is unchanged (levels bench, one corner a run).

## Moving the room to xm2c, on paper

Two ways were checked against the operating points of the five corners, and neither was built.

The fold reference could give xm2c about 40 mV at ss_hot, since the folded cascode keeps 61 mV there. But it keeps only 9.6 mV at ff_cold, so the reference would have to fall by about 40 mV at ss relative to ff. Its two legs are NMOS diodes (one diode with a drop, and two stacked diodes with a drop, weighted 2:1), so it moves by about 1.33 NMOS threshold shifts between ss and ff, while the output's peak and xm3's saturation voltage need about one. A least-squares fit of the legs' weight and both resistor drops to the measured leg voltages at the five corners, with a common margin of 22 mV as the target, left 32.7 mV at ss_hot and -7.2 mV at ff_cold. So a different kind of leg is needed, one that follows xm3's saturation voltage.

xrc's drop, which sets xm2's Vsd, rises from 130 mV at ss_cold to 223 mV at ss_hot, because the constant-gm current rises by about 70 % over the temperature range while xm2's saturation voltage rises by 46 % (132 to 193 mV). That leaves xm2 6.4 mV over its saturation voltage at ss_cold and 40 mV at ss_hot. A part of xrc in rhigh, whose temperature coefficient is -2300 ppm/K, would flatten the slope. But rhigh's sheet resistance moves by 25 % at the resistor corners against 10 % for rppd, and by the kit's corner values that takes about 66 mV off xm2's Vsd at ff_hot if all of xrc is rhigh. A fraction that fixes ss_hot costs ff_hot about as much.

## Attempt 2: the fold reference lowered at ss_hot

In a diagnostic copy of the cells (not committed) the fold booster's reference input was taken
40 mV under fr by an ideal series source, and the levels and supply benches were run at ss_hot
with `signoff sim` on the extracted core at commit 281ea77. The least margin became 3.4 mV (the
folded cascode giving up what xm2c gained) and the supply step fell from 7.98 to 5.76 mV, so
xm2c's triode region is worth about 2.2 mV of the supply row at ss_hot, and the row still misses
with xm2c saturated.

## Attempt 3: a fold reference that moves only at ss, on paper

A copy of the levels bench that also saves the legs' nodes (fa, fb, their diodes g3d and g3e,
fr, fold, src and the legs' current) was run at the five corners and the seven crossings on the
extracted core at commit 281ea77, and every least margin below is from it. Lowering fold by d
raises the source cascode's margin by d and lowers the folded cascode's by d, so each case allows
a band of d:

| case | supply (V) | source cascode (mV) | folded cascode (mV) | d that holds both (mV) |
|---|---|---|---|---|
| tt | 1.2 | 220.0 | 37.4 | -220 to 37 |
| ss_cold | 1.08 | 152.6 | 46.4 | -153 to 46 |
| ss_hot | 1.08 | -31.8 | 54.3 | 32 to 54 |
| ff_cold | 1.32 | 446.0 | 9.6 | up to 10 |
| ff_hot | 1.32 | 267.5 | 15.7 | up to 16 |
| ss on best-case passives, cold | 1.08 | 102.1 | 34.1 | up to 34 |
| ss on best-case passives, hot | 1.08 | -105.1 | 25.1 | none (the sum is -80) |
| ff on best-case passives, hot, 1.08 V | 1.08 | 38.1 | -0.3 | -38 to -0.3 |

So fold must fall by at least 32 mV at ss_hot relative to its place in ff at the same
temperature and supply, with no change between ss hot and cold. Each leg's voltage is a sum of
NMOS diode voltages (one in leg a, two in leg b) and resistor drops carrying the constant-gm
current, which is PTAT and free of the threshold. A reference made of any mix of those three
(the diode of leg a, the two diodes of leg b, and a drop of the legs' current in rppd) was fitted
by a grid search over the weights, with each case's least margin as the objective. The best
mix leaves -8.3 mV over the five corners and -11.2 mV over the corners and crossings without ss on
best-case passives, hot. The three terms cannot give the fixed offset that a lower threshold
weight needs. With a fourth term in VDD the best mix leaves +11.2 mV at every case but that one,
at 0.42 V of fr per volt of VDD, which would move fold by 8 mV in the 20 mV supply step and push
several femtocoulombs through the fold capacitance into Cf, against the row's 0.25 fC. None of
these was built.

## Status

Open after three attempts. The levels row stays listed at ss_hot with its best figure, -31.8 mV
at the source cascode (signoff run on a clean clone of commit 281ea77). Attempt 1 holds the
other four corners. The analysis above bounds it: at 1.08 V and ss_hot the stack leaves 22 mV over
the source cascode's and the folded cascode's windows together (xm2 keeps 40 mV, which its
output conductance needs for the supply row), and no ground-referred fold reference built from the channel's own diodes and
PTAT drops gives the folded cascode and xm2c their shares at ss and at ff together. A fold
reference referred to src through a filter of several microseconds, or room taken from the
output's swing (a lower output idle level at the slow corners), are what is left.
