.subckt preamp_core vdd vss in gate out pz snk fold gfilt gcfilt g1c g3 nc nd vgf rep sense

* input device
xm1 src1 gate vss vss sg13_lv_nmos w=1400u l=0.5u ng=140
* gm/id 20 at l=0.5u (table): 1.4 ua/um, gm 40 ms; cgg 2.4 pf against 10 pf of strip, at the width sweep's minimum
xm1c fold g1c src1 vss sg13_lv_nmos w=1000u l=1u ng=100
* gm/id 17 at l=1u (table): 2 ua/um, gain 23 at 0.3 v; sets the fold node's resistance under the boost

* input-branch source and its cascode
xm2 src gfilt vdd vdd sg13_lv_pmos w=5000u l=2u ng=500
* gm/id 9.5 at l=2u and 0.5 ua/um: 0.4 ms of output conductance at 0.28 v vsd at ss_hot, against
* 0.65 ms for 2500u/1u; the larger gate also quarters its 1/f noise
xm2c fold gcfilt src vdd sg13_lv_pmos w=3000u l=0.5u ng=300
* gm/id 12 at l=0.5u and 0.77 ua/um: vdss 0.16 v at ss_hot, gm/gds 40 with 80 mv over it

* fold-charge replica: a dummy of xm2c's fingers senses dvdd/dt into a diode, and its mirror
* takes the same charge out of fold
xm2d sense vdd vdd vdd sg13_lv_pmos w=3000u l=0.5u ng=300
* off, gate and source on vdd: the same overlap and drain junction that xm2c puts on fold
xmrd sense sense vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xmrm fold sense vss vss sg13_lv_nmos w=40u l=0.5u ng=4
* about 100 ua standing at tt, 3.6 times the 26 ua that the replica senses at 20 mv/ns; at 3 ua/um the
* diode's 1.6 ms sets a time constant near 1 ns with the sense capacitance, so the charge leaves
* fold within the edge instead of reaching the output first

* folded cascode in its own n-well
xm3 out g3 fold fold sg13_lv_pmos w=600u l=0.25u ng=60
* gm/id 17 at l=0.25u: 0.77 ua/um, vdss 0.15 v at ss_hot; short l keeps the fold pole 3x over the 1 pf crossover;
* its gate is driven by the fold booster in the periphery
xm4 snk nc vss vss sg13_lv_nmos w=1000u l=2u ng=100
* gm/id 18 at l=2u (table): 0.5 ua/um; snk is held by the sink booster at 0.13 to 0.25 v
xm4c out nd snk vss sg13_lv_nmos w=800u l=0.5u ng=80
* gm/id 20 at l=0.5u: 0.6 ua/um, the lowest vdss the output's baseline leaves room for;
* gain 17 boosted about 30x, so a0 cf/ctot stays above 50

* feedback and pole-zero network
xcf out in cap_cmim w=11.49u l=11.49u
* 200 ff: 16 fc gives 80 mv, which leaves the source stack its room at 1.08 v
xrf out vgf in vss sg13_lv_nmos w=0.15u l=40u
* linear-region unit: about 2.6 mohm at half its replica current
xcpz1 out pz cap_cmim w=11.49u l=11.49u
xcpz2 out pz cap_cmim w=11.49u l=11.49u
xcpz3 out pz cap_cmim w=11.49u l=11.49u
xcpz4 out pz cap_cmim w=11.49u l=11.49u
xcpz5 out pz cap_cmim w=11.49u l=11.49u
xrpz1 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz2 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz3 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz4 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz5 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
* five rpz units for five cpz units: rpz cpz equals rf cf by construction, since the boosted loop
* keeps the decay within 1 % of rf cf

* rf gate replica
xmrep rep rep vss vss sg13_lv_nmos w=7u l=0.5u
* 10 ua in 7 um: the input device's density, so rep sits at the input level
xrfr1 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
xrfr2 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
xrfr3 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
xrfr4 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
* four saturated units at 100 na each set the gate of rf and rpz

.ends preamp_core
