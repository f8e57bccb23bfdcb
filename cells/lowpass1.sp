.subckt lowpass1 vdd vss in sum gate out ib

* network
* rd 3.8k: (rd + 2k) x cpz = 5.8 ns with cpz at 1 pf, 2k being the preamplifier's closed-loop
* output resistance at cf = 200 ff; the short pole keeps the peaking time at ss_cold near 29 ns
* against the preamplifier's slower rise
xrd in sum vss rppd w=0.5u l=7.4u
* r1 72.8k, stage gain r1 / (rd + 2k) = 12.6; a large r1 makes little current noise at sum,
* where no differentiator precedes it
xr1 out sum vss rppd w=0.5u l=143.2u
* c1 102 ff, r1 c1 = 7.4 ns
xc1 out sum cap_cmim w=8.22u l=8.22u
cwire_sum sum vss 5f
cwire_out out vss 5f

* level
* 64k (0.88 r1) to ground sinks sum / 119k, so out sits 0.88 sum above sum less what the
* pole-zero network's dc current takes back through r1; a resistor is the quietest sink for
* the headroom that sum leaves, and out keeps its 0.1 v floor at the 16 fc peak at ff_hot
xrl sum vss vss rppd w=0.5u l=126u

* amplifier
xamp vdd vss gate out ib amp
.ends lowpass1
