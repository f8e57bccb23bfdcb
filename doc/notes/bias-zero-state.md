# Bias generator without a stable zero state

## Symptom

With the start-up device removed, the generator still reached full current after a 1 us or a 1 ms supply ramp at tt, ss_hot, ff_cold and ff_hot. The planted fault could not be shown.

## Cause

In weak inversion the pair ratio of 4 or 8 gives the loop a current gain above one, and the cascode gates lift with the core current instead of blocking it. Off-state leakage of the large mirror devices then supplies enough current to leave the zero state, most strongly at ff_hot.

## Fix

An nmos with its gate at vss (xmleak, W = 32 um, L = 1 um) is placed on vna. Its off current absorbs the leakage into the diode branch, so the loop gain near zero stays below one at every corner. It takes 12 nA at tt and 0.36 uA at ff_hot from the core, which lowers the ff_hot output current by about 1.3 %. The zero state was confirmed at all corners with 16 mismatch samples each.
