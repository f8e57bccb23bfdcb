# Preamplifier loop gain too low with the output at the input's level

With Rf carrying no DC current the output sits at the input device's Vgs, 0.17 V at ff_hot.
That leaves no room for a cascoded NMOS sink, and a plain 0.5 mA sink gives about 5 kohm of
output resistance, close to the 4 kohm closed-loop value: the first cut gave 3.6 mV for 1 fC
where 8 mV was expected.

Fix: a 50 nA sink at the input (xmdc) makes Rf carry a DC current, which lifts the output about
0.1 V above the input at tt while Rf stays in its linear region. The output sink is then cascoded
(xm4, xm4c), and the input device gets an NMOS cascode (xm1c) so the fold node sees a high
resistance. The pole-zero network still cancels, because every Rpz unit sees the same gate,
drain and (through the first stage's virtual ground) source voltages as Rf, so its current is
five times Rf's at every instant.
