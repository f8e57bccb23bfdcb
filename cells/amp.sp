.subckt amp vdd vss gate out ib

* bias
* 10 ua at gm/id 15, l=0.5u (table 0.923 ua/um); 5.4u fingers shared by every pmos mirror
xmb ib ib vdd vdd sg13_lv_pmos w=10.8u l=0.5u ng=2
* 500k with 8 pf (40 khz) keeps the mirror gates quiet, because out couples into ib through cgd of xm7
xrp ib pgate vss rppd w=0.5u l=197u
* gate-oxide filter capacitor, 8 pf inverted at vsg 0.45 v
xcp vdd pgate vdd vdd sg13_lv_pmos w=10u l=10u m=8
* 10 ua, two fingers of xmb
xmbn nbias pgate vdd vdd sg13_lv_pmos w=10.8u l=0.5u ng=2
* two units of 5 ua/um at l=1u, gm/id 10 (table), with 15k for the same 0.15 v drop as xrs5
xmn1 nbias nbias nsource vss sg13_lv_nmos w=1u l=1u
xmn2 nbias nbias nsource vss sg13_lv_nmos w=1u l=1u
xrsn nsource vss vss rppd w=0.5u l=29.26u
* 500k with xcf and xcs, 35 khz
xrf nbias nfilt vss rppd w=0.5u l=197u
* gate-oxide filter capacitor, 8 pf at vgs 0.6 v
xcf vss nfilt vss vss sg13_lv_nmos w=10u l=10u m=8
* 0.9 pf from vdd lifts nfilt by a tenth of a supply step, so the sink takes the current that the
* step still adds through xm4's output conductance and the cascode (0.6 and 2.7 pf left more shift)
xcs vdd nfilt cap_cmim w=24.5u l=24.5u
* cascode gate: a replica of xmc at its density over 28k, so xm1's drain sits at i x r, 0.17 v at tt;
* i x r rises with temperature as xm1's saturation voltage does (0.12 v cold, 0.18 v hot on ss)
xmbc ncas pgate vdd vdd sg13_lv_pmos w=5.4u l=0.5u
xmcr ncas ncas csource vss sg13_lv_nmos w=3u l=0.5u
xrsc csource vss vss rppd w=0.5u l=53.8u
* 1.35 pf holds ncas while the mirror node's step couples in through cgd of xmc
xcn ncas vss cap_cmim w=30u l=30u

* input stage
* 60 ua at 1.7 ua/um and l=0.5u, the density that holds the virtual ground at its level: gm/id 19, gm 1.1 ms
xm1 d1 gate vss vss sg13_lv_nmos w=36u l=0.5u ng=4
* 1.7 ua/um at l=0.5u, gm/id 19 like xm1, for the lowest saturation voltage; holds d1 while the mirror
* node follows vdd
xmc mirror ncas d1 vss sg13_lv_nmos w=36u l=0.5u ng=4
* 3.3 ua/um at l=0.25u, gm/id 11, so the mirror node sits high enough for xm1 and xmc at ss_hot;
* 1.67k (0.1 v) cuts the mirror's flicker and channel noise
xm3 mirror mirror s3 vdd sg13_lv_pmos w=18u l=0.25u ng=3
xrs3 vdd s3 vss rppd w=0.5u l=3.01u
* 1:1 with xm3
xm4 high mirror s4 vdd sg13_lv_pmos w=18u l=0.25u ng=3
xrs4 vdd s4 vss rppd w=0.5u l=3.01u
* 6 x xmn, 60 ua; 2.5k (0.15 v) divides the sink's own noise by (1 + gm rs)^2, about 6
xm5a high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5b high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5c high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5d high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5e high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5f high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5g high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5h high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5i high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5j high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5k high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xm5l high nfilt s5 vss sg13_lv_nmos w=1u l=1u
xrs5 s5 vss vss rppd w=0.5u l=4.65u
cwire_mirror mirror vss 2f
cwire_high high vss 2f

* output stage
* 60 ua at gm/id 15, l=0.13u (table 6.63 ua/um, ft 60 ghz): second pole above 1 ghz with little load on node high
xm6 out high vss vss sg13_lv_nmos w=9u l=0.13u ng=2
* 12 x one finger of xmb, 60 ua; vdsat 0.14 v leaves out linear to vdd - 0.08 v at ss_cold
xm7 out pgate vdd vdd sg13_lv_pmos w=64.8u l=0.5u ng=12
cwire_out out vss 3f

* compensation
* 2.4k, lhp zero that holds the lowpass2 margin with its 200 ff load
xrz out comp vss rppd w=0.5u l=4.5u
* 296 ff with gm of xm1 gives about 0.6 ghz gain-bandwidth
xcc comp high cap_cmim w=14u l=14u
.ends amp
