.subckt lowpass2 vdd vss in sum gate out ib

* network
* r2 18k, stage gain r3 / r2 = 5.2
xr2 in sum vss rppd w=0.5u l=35.17u
* r3 93.3k sets the peak to 2.10 v/v at tt with the loop-gain loss included
xr3 out sum vss rppd w=0.5u l=220u
* c3 121 ff, r3 c3 = 11.26 ns, within 1.5 % of the other two time constants
xc3 out sum cap_cmim w=7.28u l=7.28u
cwire_sum sum vss 5f
cwire_out out vss 5f

* level sink
* 5 ua from the amp bias diode at ib, same finger as its mirrors
xmbn nbias ib vdd vdd sg13_lv_pmos w=5.4u l=0.5u
* 0.25 ua/um at l=2u, gm/id 21 (table), the same unit as in lowpass1 so both sinks track
xmn nbias nbias vss vss sg13_lv_nmos w=1u l=2u m=20
* the sink noise reaches out without the cr, so the gate is filtered below 25 khz
xrf nbias nfilt vss rppd w=0.5u l=197u
* gate-oxide filter capacitor, about 13 pf at vgs 0.24 v
xcf vss nfilt vss vss sg13_lv_nmos w=10u l=10u m=16
* 34 units, 9 ua: the 7.2 ua that r2 brings from out1 plus 1.8 ua through r3, out about 0.17 v above sum
xml sum nfilt vss vss sg13_lv_nmos w=1u l=2u m=33

* amplifier
xamp vdd vss gate out ib amp
.ends lowpass2
