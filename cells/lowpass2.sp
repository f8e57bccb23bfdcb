.subckt lowpass2 vdd vss in sum gate out ib

* network
* r2 20k, stage gain r3 / r2 = 1.73; the low gain keeps both amplifiers' low-frequency noise small,
* and at 10k r3 and its load asked 40 of the 45 ua the output stage has at ss_cold, so 16 fc overshot
xr2 in sum vss rppd w=0.5u l=38.84u
* r3 38.2k puts the comparator input at 16.3 mv/fc or more at ss_hot with the follower's 0.82 to
* 0.87, and the shaper under 24 mv/fc at ff_cold; 34.7k left the comparator at 14.8 at ss_hot
xr3 out sum vss rppd w=0.5u l=73.6u
* c3 163 ff, r3 c3 = 6.2 ns, the shortest pole, since r3 was trimmed for gain
xc3 out sum cap_cmim w=10.41u l=10.41u
cwire_sum sum vss 5f
cwire_out out vss 5f
* 200 ff limits the amplifier's wideband output noise, which nothing after the shaper filters;
* 400 ff rang at the 16 fc peak at ss_cold
xcl out vss cap_cmim w=11.5u l=11.5u

* level
* 15.5k to ground sinks the current that r2 brings from the lowpass1 level plus the level current
* through r3, so out sits high enough for the follower's sink to stay saturated at ss_hot; with
* lowpass 1's level 0.1 v higher since its gain went to 12.6, 18.1k left the comparator input at 67 mv
xrl sum vss vss rppd w=0.5u l=30.1u

* amplifier
xamp vdd vss gate out ib amp
.ends lowpass2
