# The supply step still moves the shaper output by 30 to 62 mV

The supply bench steps VDD by 20 mV with 1 ns edges. The input-branch current (the channel current
of xm2c) and the nodes around it were saved in a transient at tt, each cause was separated in a
copy of the cells, and three changes were made and measured. None meets 5 mV.

| attempt | change | shaper output at tt | worst corner |
|---|---|---|---|
| first cut | MOS filter capacitors, xm2 in triode | 38.9 mV | 82 mV (ss_hot) |
| 1 | gate-filter resistors' bodies on VDD, 9.6 pF MIM from VDD to each source gate | 44.9 mV | not run |
| 2 | xm2 saturated (0.22 V at tt), wider source cascode, boosted sink and folded cascode | 38.2 mV | 65 mV (ss_hot) |
| 3 | xm2 at L = 2 um and 38 pF of MIM on the cascode gate | 30.0 mV | not run |
| held | the recentred channel as it stands | 32.1 mV | 61.8 mV (ss_hot) |

What the saved currents show at tt, in the channel as it stands:

- Within 2 ns of the edge xm2c's gate-drain capacitance (about 0.7 pF, its gate following VDD)
  puts about 14 fC into the fold node, which jumps 7 mV. The fold booster pulls it back within
  10 ns, but the output has already taken the charge, and the loop returns it over about 100 ns,
  so the shaper sees most of it.
- The same capacitance divides against the 9.6 pF MIM on the cascode gate, which lags VDD by
  1.4 mV. The source node src then lags by 1.4 mV and the input-branch source delivers 3 uA more
  for the 1 us that the gate filter takes to settle.
- With the cascode gate held to VDD by an ideal 10 nF, the shaper still moved 22 mV: src lagged
  0.4 mV because the cascode's own gain is about 40, which is 0.9 uA through xm2's output
  conductance, and the fast charge into the fold node remained.
- The shaper blocks alone move their output by 2.3 mV at tt and 3.7 mV at ss_hot (the shaper's
  own note).

The next step is a source cascode whose gate is driven by a low-impedance VDD-referred follower or
a booster that holds src to a replica of the reference drain, so that src tracks VDD to about
20 uV, together with a smaller cascode whose charge into the fold node is cancelled. That needs a
new reference structure and a review before it is built, so the row stays open.
