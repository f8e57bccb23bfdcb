.subckt preamp_bias vdd vss in out snk fold gfilt gcfilt g1c g3 nc nd vgf rep sense ib st
* folded-cascode start-up sense
xm3s st g3 fold fold sg13_lv_pmos w=1u l=2u
* start-up sense: about 0.3 ua against the 2 ua pull-down, but several ua while the fold node is high

* rf level shift
xmdc in ndc vss vss sg13_lv_nmos w=0.2u l=6.3u
* about 0.37 of a unit's replica current through rf: the output sits 70 mv over the input at tt
* and 100 mv at ff_hot, which the sink's cascode needs there

* pmos reference, self-biased cascode
xm2r refa refc vdd vdd sg13_lv_pmos w=240u l=2u ng=20
xm2cr refc ib refa vdd sg13_lv_pmos w=80u l=0.5u ng=10
* 12 um fingers against xm2's 10 um: 1/20.8 of its width at 0.83 of its density, which lowers
* the source stack's saturation voltages at the cost of 17 % of the branch current
xrc refc ib vss rppd w=5u l=34.2u
* 1.78 kohm at 100 ua splits the source stack's room between xm2 and xm2c

* gate filters to vdd
xrg refc gfilt vdd rppd w=0.5u l=63u
* 33 kohm into xm2's gate and 9.6 pf of mim: the pole sits under the shaper's band, so the
* mirror's noise stays out of it
xrgc ib gcfilt vdd rppd w=0.5u l=19u
xcgf gfilt vdd cap_cmim w=80u l=80u
xcgc gcfilt vdd cap_cmim w=80u l=80u
xcgm vdd gcfilt vdd vdd sg13_lv_pmos w=1200u l=10u ng=120
* pmos in its n-well on vdd, inverted: about 150 pf, so gcfilt lags a supply edge by 1 %
* mim to vdd with the bottom plate on vdd, so no substrate capacitance pulls the gates off vdd in
* a supply step; 10 kohm into 9.6 pf for the cascode, whose noise hardly reaches the drain

* fold reference
* two legs weighted 2:1 into fr: a diode at the input device's density with a ptat drop falls
* short at the cold corners, two stacked weak-inversion diodes with a drop fall short at ff_hot,
* and their weighted mean follows the output's 16 fc peak plus xm3's saturation voltage within
* about 20 mv at every corner
xm5 m5a gfilt vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm5c fa gcfilt m5a vdd sg13_lv_pmos w=6.6u l=0.25u
xrg3 fa g3d vss rppd w=0.5u l=65.2u
xdg3 g3d g3d vss vss sg13_lv_nmos w=7u l=0.5u
xm5b m5b gfilt vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm5bc fb gcfilt m5b vdd sg13_lv_pmos w=6.6u l=0.25u
xrg3b fb g3e vss rppd w=0.5u l=49.2u
xdg3c g3e g3e g3m vss sg13_lv_nmos w=100u l=0.5u ng=10
xdg3d g3m g3m vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xrfa fa fr vss rppd w=0.5u l=115u
xrfb fb fr vss rppd w=0.5u l=230u
* 60 and 120 kohm: a third of a microampere between the legs
xcfr fr vss cap_cmim w=82u l=82u
* 10 pf with 40 kohm: 400 khz keeps the legs' resistor noise out of the booster's band

* fold booster: pair against fr, 20 ua a side, follower into the folded cascode's gate
xm12 m12a gfilt vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xm12c bo gcfilt m12a vdd sg13_lv_pmos w=13.2u l=0.25u ng=2
xb3 bo fold sb vss sg13_lv_nmos w=20u l=1u ng=2
xb3r vdd fr sb vss sg13_lv_nmos w=20u l=1u ng=2
xb3t sb nc vss vss sg13_lv_nmos w=80u l=2u ng=8
* 40 ua tail, four units of the nmos reference
xcb3 bo vss cap_cmim w=18u l=18u
* 0.5 pf: the booster crosses near 60 mhz, under the follower's pole and over the shaper's band,
* and the phase margin at 1 pf stays above 55 deg
xb3f vdd bo g3 vss sg13_lv_nmos w=4u l=1u
xb3s g3 nc vss vss sg13_lv_nmos w=80u l=2u ng=8
* 40 ua keeps the follower's pole at g3 near 150 mhz

* pmos mirror outputs
xm6 m6a gfilt vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm6c ndr gcfilt m6a vdd sg13_lv_pmos w=6.6u l=0.25u
xm7 m7a gfilt vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm7c rep gcfilt m7a vdd sg13_lv_pmos w=6.6u l=0.25u
xm8 vgf gfilt vdd vdd sg13_lv_pmos w=2.4u l=6u ng=12
* twelve 40 na fingers for the four replica units
xm8b ndc gfilt vdd vdd sg13_lv_pmos w=0.2u l=6u
xmdcd ndc ndc vss vss sg13_lv_nmos w=0.2u l=6u
* one finger of xm8 mirrored into xmdc: the level shift is a fixed share of the replica's vov

* replica diode's standing current
* about 100 ua at tt: its noise reaches fold through the mirror, so it is no larger than the
* diode's speed needs
xm13 m13a gfilt vdd vdd sg13_lv_pmos w=240u l=2u ng=24
xm13c sense gcfilt m13a vdd sg13_lv_pmos w=80u l=0.25u ng=12

* input cascode gate
xm9 m9a refc vdd vdd sg13_lv_pmos w=200u l=2u ng=20
xm9c g1cr ib m9a vdd sg13_lv_pmos w=66u l=0.25u ng=10
* unfiltered: the input cascode must be on before the filtered source is, or the start-up
* switch charges the input far past its operating point while the input device cannot pull
xm1cr g1cr g1cr x1c vss sg13_lv_nmos w=50u l=1u ng=5
* five fingers of xm1c at 100 ua, so the input's drain tracks x1c at every corner; 2.8 kohm puts it
* 0.3 v up, where the input device's gain is 20
xrx x1c vss vss rppd w=2u l=21.3u
xrg1c g1cr g1c vss rppd w=0.5u l=38u
xcg1c vss g1c vss vss sg13_lv_nmos w=200u l=10u ng=20
* 20 kohm into 25 pf: the input's gds turns cascode gate noise into input-branch current, and
* the large capacitor keeps the fold node's swing from leaving a slow tail through cgd

* nmos reference, self-biased cascode
xm4r na nc vss vss sg13_lv_nmos w=20u l=2u ng=2
xm4cr nc ndr na vss sg13_lv_nmos w=20u l=0.5u ng=2
* 1/50 of xm4 and 1/40 of xm4c
xrn ndr nc vss rppd w=0.5u l=44u
* 23 kohm: 0.17 v on xm4, which leaves the cascode saturated at the ff_hot baseline
xcn4 nc vss cap_cmim w=73u l=73u
* mim, with no gate current noise: the diode's 5 kohm into 8 pf puts the 50:1 mirror's noise below
* 1.5 mhz; a series filter resistor here lets the drain of xm4 pull its gate through cgd
xcn4c ndr vss cap_cmim w=36u l=36u

* sink booster
xm11 m11a gfilt vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xm11c nd gcfilt m11a vdd sg13_lv_pmos w=13.2u l=0.25u ng=2
xb4 nd snk vss vss sg13_lv_nmos w=32u l=1u ng=2
* weak inversion at 20 ua: snk sits at its vgs, which leaves xm4 and xm4c each about 5 mv over
* its saturation voltage at ff_hot, the tightest corner; xm4c's gate carries the only pole, near 100 mhz

* start-up
xm2s ps gfilt vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm2sc p gcfilt ps vdd sg13_lv_pmos w=3.3u l=0.25u
* one finger of xm2 with its cascode: 10 ua once both filtered gates have settled
xmp pc ns vss vss sg13_lv_nmos w=15u l=2u ng=15
xmpc p g1cr pc vss sg13_lv_nmos w=10u l=0.5u
* 15 of the 20 fingers of xmns, 7.5 ua: p stays low until the filtered source reaches 75 %;
* cascoded, because the nmos early voltage of about 2 v would move that threshold by 10 %
xmpus pus refc vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm10 m10a refc vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xm10c ns ib m10a vdd sg13_lv_pmos w=3.3u l=0.25u
xmns ns ns vss vss sg13_lv_nmos w=20u l=2u ng=20
* unfiltered copy of the nmos reference for the start-up comparators, which must work while the
* filtered mirrors are still settling; 1 um fingers keep it in moderate inversion, because at
* 0.07 ua/um its drain sat three thermal voltages up at ff_hot and xmp outran the whole diode
xmpu st p pus vdd sg13_lv_pmos w=1u l=0.13u
* the pull-up draws on the reference, so st cannot rise before the bias runs
xmpd0 st vdd vss vss sg13_lv_nmos w=0.15u l=20u
* holds st low while nothing is biased
xmpd st ns vss vss sg13_lv_nmos w=4u l=2u ng=4
* 2 ua pull-down
* switches that short rf and the filters until the loop regulates
xswf out st in vss sg13_lv_nmos w=2u l=0.13u

* filter hold: a weak pull-up into about 2.5 pf delays the release 3.7 to 6.4 us after st falls,
* so the gate filters settle on the reference before they are left to their resistors
xinvp stb st vdd vdd sg13_lv_pmos w=0.15u l=10u
xinvn stb st vss vss sg13_lv_nmos w=0.5u l=0.13u
xcstb vdd stb vdd vdd sg13_lv_pmos w=30u l=10u ng=3
xinv2p std stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinv2n std stb vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv3p sth std vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinv3n sth std vss vss sg13_lv_nmos w=0.5u l=0.13u

* filter switches
xswg gfilt sth refc vdd sg13_lv_pmos w=4u l=0.13u
xswgc gcfilt sth ib vdd sg13_lv_pmos w=4u l=0.13u
xswgcn gcfilt std ib vss sg13_lv_nmos w=4u l=0.13u
* the cascode gate settles at 0.34 to 0.73 v, where a pmos alone is weak or off, so it gets an
* nmos as well. xm2's gate keeps its pmos only, so no ground-referred junction sits on it

* output load
xcout out vss cap_cmim w=34.6u l=34.6u
* 1.8 pf: with cf at 200 ff the loop's crossover at a 1 pf strip stays where it was

* wire loads to the core's ports
cwire_fold fold vss 5f
cwire_g1c g1c vss 10f
cwire_g3 g3 vss 10f
cwire_nc nc vss 10f
cwire_nd nd vss 5f
cwire_snk snk vss 5f
cwire_vgf vgf vss 5f
cwire_rep rep vss 5f
cwire_sense sense vss 5f
cwire_gfilt gfilt vdd 10f
cwire_gcfilt gcfilt vdd 10f
* the source gates run over a vdd strap, so their wire follows the supply
cwell_fold fold vss 115f
* xm3's own n-well on fold (1199 um2, 182 um of edge as drawn) has no substrate capacitance in the
* extraction. value from the kit's deep n-well junction (ddnwpsub: 70 af/um2 and 471 af/um at 0 v,
* mj 0.39), the nearest figures it has, taken at 0.6 v

.ends preamp_bias
