# The fold booster slowed the preamplifier's rise

With the first fold booster (10 uA pair, 0.94 pF on its output node, 20 uA follower) the
preamplifier output for 4 fC reached only 15 mV after 5 ns and its peak after 20 ns at tt, and the
peaking time grew from 24 to 28 ns at tt and to 33.9 ns at ss_hot, above the 31.25 ns limit. The
booster's loop crossed over near 10 MHz, inside the shaper's band, and left a slow settling
component at the fold node.

Fix: the pair at 20 uA a side, 0.5 pF on its output node and a 40 uA follower into the folded
cascode's gate. The output reaches 24 mV after 5 ns, the phase margin at 1 pF stays at 60 deg or
more, and the peaking time falls to 26.5 ns at tt before the shaper's time constants were
shortened by 8 %.

The sink booster's load was doubled for the same reason at ff_hot, where the output sink sat in
triode and the gain was 21 % under ff_cold with the cap corner taken out. With 20 uA the sink
stays saturated at ff_hot and the spread over corners is that of Cf alone.
