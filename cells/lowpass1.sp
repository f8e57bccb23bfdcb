.subckt lowpass1 vdd vss in sum gate out ib

* network
* rd 18.5k: (rd + 4k) x cpz = 11.25 ns, trimmed 2 % below 11.5 ns to centre the peaking time over corners
xrd in sum vss rppd w=0.5u l=28.9u
* r1 35k, stage gain r1 / (rd + 4k) = 1.56
xr1 out sum vss rppd w=0.5u l=68.65u
* c1 326 ff, r1 c1 = 11.4 ns
xc1 out sum cap_cmim w=13.11u l=13.11u
cwire_sum sum vss 5f
cwire_out out vss 5f

* level sink
* 5 ua from the amp bias diode at ib, same finger as its mirrors
xmbn nbias ib vdd vdd sg13_lv_pmos w=5.4u l=0.5u
* 0.25 ua/um at l=2u, gm/id 21 (table): vdsat 0.12 v, saturated at sum down to 0.17 v (ff_hot)
xmn nbias nbias vss vss sg13_lv_nmos w=1u l=2u m=20
* the sink noise reaches out2 without the cr, so the gate is filtered below 25 khz
xrf nbias nfilt vss rppd w=0.5u l=197u
* gate-oxide filter capacitor, about 13 pf at vgs 0.24 v
xcf vss nfilt vss vss sg13_lv_nmos w=10u l=10u m=16
* 3.7 ua through r1 puts out 0.13 v above sum
xml sum nfilt vss vss sg13_lv_nmos w=1u l=2u m=14

* amplifier
xamp vdd vss gate out ib amp
.ends lowpass1
