# Voltage injection overstates the shaper loop margins

## Failure
The series-voltage probe between sum and gate gave phase margins of 97 to 139 deg, and |L| rose above 1 again between 2 and 10 GHz, which no real loop of this amplifier does.

## Cause
Voltage injection is exact only when the impedance seen into the gate is much larger than the impedance of the sum side. Near crossover the input device (65 fF) and the sum node (C1 to a low-impedance output, Rd) have impedances of the same order, so the measured ratio includes the capacitive divider between them. At high frequency the probe reads that divider alone.

## Fix
The margins are taken from Middlebrook's double injection, which combines the voltage probe with a second run that injects an AC current into the gate node and measures the split through the 0 V source. The true margins are 25 to 45 deg lower than the voltage-injection values, and the compensation was sized on them. The voltage-injection figures are still reported beside the true ones.
