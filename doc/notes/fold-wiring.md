# The fold node's wire capacitance is the source cascode's own fingers

The extraction puts 184 fF of wire on the fold node, 134 fF of it to src and 20 fF to VDD, and a
supply step pushes charge into fold through both. Moving fold's metal3 trunk to either end of the
trunk row, away from the src and VDD trunks and their bars, left it where it was.

| Trunk order | fold to src | fold to VDD | fold to gcfilt |
|---|---|---|---|
| as drawn (fold between g1c and g3) | 134.5 fF | 19.8 fF | 29.3 fF |
| fold first, beside the devices | 133.9 fF | 20.2 fF | 28.2 fF |
| fold after vdd, beside rep and in | 134.4 fF | 22.4 fF | 28.7 fF |

The coupling is between the drain and source strips of xm2c's 166 fingers, each 10 um long, so it
scales with the cascode's width and not with the routing. A 700 um cascode at L = 0.13 um brought
it to 77 fF in the boosted source cascode's working copy (design note on the boosted source
cascode). The drawn order was kept.
