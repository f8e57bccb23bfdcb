.subckt preamp_core vdd vss in gate out pz snk fold gfilt gcfilt g1c g3 nc nd vgf rep

* input device
xm1 src1 gate vss vss sg13_lv_nmos w=1400u l=0.5u ng=140
* gm/id 20 at l=0.5u (table): 1.4 ua/um, gm 40 ms; cgg 2.4 pf against 10 pf of strip, at the width sweep's minimum
xm1c fold g1c src1 vss sg13_lv_nmos w=1000u l=1u ng=100
* gm/id 20 at l=0.25u (table): 2.2 ua/um; lifts the fold node's resistance and hides the input's drain

* input-branch source and its cascode
xm2 src gfilt vdd vdd sg13_lv_pmos w=2500u l=1u ng=250
* gm/id 11 at l=1u (table): 1 ua/um, vsd sat near 0.2 v; gm 27 ms keeps its noise under the input's
xm2c fold gcfilt src vdd sg13_lv_pmos w=1660u l=0.25u ng=166
* gm/id 12 at l=0.25u (table): 3 ua/um, 0.15 v of headroom; short l keeps the fold node small

* folded cascode in its own n-well
xm3 out g3 fold fold sg13_lv_pmos w=400u l=0.25u ng=40
* gm/id 15 at l=0.25u (table): 1.3 ua/um, gm 7.5 ms; low vsg keeps the fold node down at ss_cold
xm4 snk nc vss vss sg13_lv_nmos w=1000u l=2u ng=100
* gm/id 18 at l=2u (table): 0.5 ua/um, vds sat near 0.1 v at the ff_hot baseline; gain 43
xm4c out nd snk vss sg13_lv_nmos w=400u l=0.5u ng=40
* gm/id 19 at l=0.5u (table): 1.25 ua/um, gain 28; raises the output resistance over the 4 kohm closed-loop value

* feedback and pole-zero network
xcf out in cap_cmim w=8.11u l=8.11u
* 100 ff: 16 fc gives 160 mv
xrf out vgf in vss sg13_lv_nmos w=0.15u l=40u
* linear-region unit: about 2.6 mohm at half its replica current
xcpz1 out pz cap_cmim w=8.11u l=8.11u
xcpz2 out pz cap_cmim w=8.11u l=8.11u
xcpz3 out pz cap_cmim w=8.11u l=8.11u
xcpz4 out pz cap_cmim w=8.11u l=8.11u
xcpz5 out pz cap_cmim w=8.11u l=8.11u
xrpz1 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz2 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz3 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz4 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
xrpz5 out vgf pz vss sg13_lv_nmos w=0.15u l=40u
* five cf units but four rf units: the preamplifier decays about 25 % slower than rf cf, because
* rf's gate-channel capacitance and the output's finite loop gain add to cf, so the zero is set
* 25 % longer to cancel the measured tail (0.4 % of the peak 175 ns after 16 fc at tt)

* rf gate replica
xmrep rep rep vss vss sg13_lv_nmos w=7u l=0.5u
* 10 ua in 7 um: the input device's density, so rep sits at the input level
xrfr1 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
xrfr2 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
xrfr3 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
xrfr4 vgf vgf rep vss sg13_lv_nmos w=0.15u l=40u
* four saturated units at 100 na each set the gate of rf and rpz

.ends preamp_core
