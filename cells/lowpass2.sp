.subckt lowpass2 vdd vss in sum gate out ib

* network
* r2 10k, stage gain r3 / r2 = 1.67; the low gain keeps both amplifiers' low-frequency noise small
xr2 in sum vss rppd w=0.5u l=38.84u
* r3 16.7k sets the gain from the preamplifier step to the comparator to 2.06 at tt
xr3 out sum vss rppd w=0.5u l=53.17u
* c3 489 ff, r3 c3 = 8.2 ns
xc3 out sum cap_cmim w=12.21u l=12.21u
cwire_sum sum vss 5f
cwire_out out vss 5f
* 200 ff limits the amplifier's wideband output noise, which nothing after the shaper filters;
* 400 ff rang at the 16 fc peak at ss_cold
xcl out vss cap_cmim w=11.5u l=11.5u

* level
* 10.3k to ground sinks the current that r2 brings from the lowpass1 level plus 0.35 sum / r3,
* so out sits about 0.35 sum above sum for the follower's sink
xrl sum vss vss rppd w=0.5u l=35.1u

* amplifier
xamp vdd vss gate out ib amp
.ends lowpass2
