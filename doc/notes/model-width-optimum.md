# Model width optimum: the rest of the preamplifier's noise scales with the input device

The model finds its input-width optimum at tt by scaling the input device's own densities at
fixed current with gm and Cgg from the kit's gm/ID table. In its first form it kept every other
density as fitted, and put the optimum at 0.42 times the drawn width, where the width sweep of
the transistors has its minimum at 1.41 times and is 17 % higher at 0.25 times than at the drawn
width.

The input-branch source, its cascode and the sink put current noise into the input branch, and the
loop turns it into a voltage at the input gate through the input device's gm, so that part of
the series noise scales as 1/gm², not as 1/gm, and a narrower device at the same current raises
it. With the rest of the preamplifier's series densities fitted to its own devices' share of the
noise listing and scaled as 1/gm², the model's optimum moved to 2.31 times, with 4.8 % of ENC to
gain at its optimum against 0.2 % in the sweep (model record of commit bab2e7b's runs).

The model now lies on the other side of the sweep, and the rest of the difference has not been
traced. Two causes are open and were not run: the gate capacitance is read from the table at a
drain-source voltage of 0.6 V, where the input device sits near 0.3 V, and the model keeps the
10 pF weighting function while a wider device's Cin slows the preamplifier's rise and lengthens
the peaking time. Both curves stay within 5 % of their minimum from 1 to 2.8 times the drawn
width.
