# The fold node's level over the corners

With the fold booster the fold node follows its reference fr, so fr must keep the folded cascode
saturated at the 16 fC peak and still leave the input-branch source's cascode its room at 1.08 V.
The levels bench gives each margin over a 0.1 V allowance.

| fr built from | fold cascode, worst | source cascode, worst | result |
|---|---|---|---|
| 10 uA in 17 kohm under the PMOS replica | -14 mV at ss_cold | 23 mV at ss_hot | INL 4.4 % at ss_cold |
| a weak-inversion NMOS diode under the replica | -2 mV at ff_hot | 25 mV at ss_hot | |
| the diode with 8 kohm | 66 mV at ff_hot | -19 mV at ss_hot | |
| the diode with 3.8 kohm | 17 mV at ff_hot | 12 mV at ss_hot | kept |

The resistor drop is close to proportional to absolute temperature, which lifts fr at ss_hot, where
the supply is lowest, and drops it at ss_cold, where the output's baseline is highest. The diode
turns the temperature coefficient negative but falls at ff_hot, where the output's swing is
largest. The blend keeps both margins positive at every corner, with 12 mV left at ss_hot.
