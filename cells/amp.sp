.subckt amp vdd vss gate out ib

* bias
* 10 ua at gm/id 15, l=0.5u (table 0.923 ua/um); 5.4u fingers shared by every pmos mirror
xmb ib ib vdd vdd sg13_lv_pmos w=10.8u l=0.5u ng=2
* 500k with 8 pf (40 khz) keeps the mirror gates quiet, because out couples into ib through cgd of xm7
xrp ib pgate vss rppd w=0.5u l=197u
* gate-oxide filter capacitor, 8 pf inverted at vsg 0.45 v
xcp vdd pgate vdd vdd sg13_lv_pmos w=10u l=10u m=8
* 5 ua, one finger of xmb
xmbn nbias pgate vdd vdd sg13_lv_pmos w=5.4u l=0.5u
* 5 ua/um at l=1u, gm/id 10 (table): vgs near the level of node high, so xm5 copies at matched vds
xmn nbias nbias vss vss sg13_lv_nmos w=1u l=1u
* 500k with xcf, 40 khz
xrf nbias nfilt vss rppd w=0.5u l=197u
* gate-oxide filter capacitor, 8 pf at vgs 0.38 v
xcf vss nfilt vss vss sg13_lv_nmos w=10u l=10u m=8

* input stage
* 40 ua at 1 ua/um, l=0.5u like the preamplifier input: gm/id 21.7, ft 2.2 ghz (table); 10u fingers as in the table
xm1 mirror gate vss vss sg13_lv_nmos w=24u l=0.5u ng=3
* 13 ua/um at l=0.25u, gm/id 6 (table 5 to 10): low gm keeps the mirror noise down, small cgg keeps its pole near 0.9 ghz
xm3 mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.25u
* 1:1 with xm3
xm4 high mirror vdd vdd sg13_lv_pmos w=3u l=0.25u
* 8 x xmn, 40 ua; this sink sets the current of xm1 through the 1:1 mirror
xm5 high nfilt vss vss sg13_lv_nmos w=1u l=1u m=8
cwire_mirror mirror vss 2f
cwire_high high vss 2f

* output stage
* 60 ua at gm/id 15, l=0.13u (table 6.63 ua/um, ft 60 ghz): second pole above 1 ghz with little load on node high
xm6 out high vss vss sg13_lv_nmos w=9u l=0.13u ng=2
* 12 x one finger of xmb, 60 ua; vdsat 0.14 v leaves out linear to vdd - 0.08 v at ss_cold
xm7 out pgate vdd vdd sg13_lv_pmos w=64.8u l=0.5u ng=12
cwire_out out vss 3f

* compensation
* 3k, lhp zero near the second pole
xrz out comp vss rppd w=0.5u l=5.63u
* 122 ff with gm of xm1 gives about 0.75 ghz gain-bandwidth
xcc comp high cap_cmim w=9u l=9u
.ends amp
