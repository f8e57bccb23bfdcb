# Start-up chatter in the bias generator

## Symptom

With a comparator-type start-up (a weak pull-up on st against a sense nmos on the core gate) the start-up device switched on and off several times after power-up, and at ss_hot the outputs settled only 2.7 us after VDD reached 90 %.

## Cause

The sense device turned st low when the core carried about 1 % of its final current, well below the level where the loop sustains itself. The trip point cannot be set much higher, because the ratio of pull-up current to core current varies by a factor of four over the corners, and a higher trip point would leave the start-up on at some corners.

## Fix

The start-up device is now a source follower into vca2 whose gate sits at two nmos thresholds, set by two long diodes fed by a weak pmos. It holds vca2 at about one threshold until the loop takes over, and it turns off by itself once vca2 rises to its operating level. No trip point is involved.
