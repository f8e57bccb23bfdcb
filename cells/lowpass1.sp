.subckt lowpass1 vdd vss in sum gate out ib

* network
* rd 12.9k: (rd + 4k) x cpz = 8.5 ns, centred so the peaking time stays in its window at every corner
xrd in sum vss rppd w=0.5u l=25.2u
* r1 105k, stage gain r1 / (rd + 4k) = 6.2; a large r1 makes little current noise at sum,
* where no differentiator precedes it
xr1 out sum vss rppd w=0.5u l=206.5u
* c1 78 ff, r1 c1 = 8.2 ns
xc1 out sum cap_cmim w=7.16u l=7.16u
cwire_sum sum vss 5f
cwire_out out vss 5f

* level
* 138k (0.76 r1) to ground sinks sum / 138k, so out sits 0.76 sum above sum less what the
* pole-zero network's dc current takes back through r1; a resistor is the quietest sink for
* the headroom that sum leaves, and out keeps 30 mv at the 16 fc peak at ff_hot
xrl sum vss vss rppd w=0.5u l=271.79u

* amplifier
xamp vdd vss gate out ib amp
.ends lowpass1
