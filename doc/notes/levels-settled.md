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

## Status

Open. The levels row stays listed at ss_hot with its figure. The fix needs a fold reference with a PMOS leg that follows xm3's saturation voltage, or room taken from the output's swing.
