.subckt lowpass1 vdd vss in sum gate out ib

* network
* rd 11.9k: (rd + 4k) x cpz = 7.8 ns; with the preamplifier's rise the peaking time is 23 ns at tt
* and 19.4 to 27.8 ns over the corners
xrd in sum vss rppd w=0.5u l=23.18u
* r1 105k, stage gain r1 / (rd + 4k) = 6.6; a large r1 makes little current noise at sum,
* where no differentiator precedes it
xr1 out sum vss rppd w=0.5u l=206.5u
* c1 71 ff, r1 c1 = 7.4 ns
xc1 out sum cap_cmim w=6.87u l=6.87u
cwire_sum sum vss 5f
cwire_out out vss 5f

* level
* 119k (0.88 r1) to ground sinks sum / 119k, so out sits 0.88 sum above sum less what the
* pole-zero network's dc current takes back through r1; a resistor is the quietest sink for
* the headroom that sum leaves, and out keeps its 0.1 v floor at the 16 fc peak at ff_hot
xrl sum vss vss rppd w=0.5u l=234u

* amplifier
xamp vdd vss gate out ib amp
.ends lowpass1
