# Operating point taken before the reference settled

Every bench takes its operating point from ngspice's transient fallback (`optran 0 0 0 10n 20u 10u`), which ramps the supplies and runs 20 us before the analysis starts. With the preamplifier's reference at 10 uA, that state was not yet settled. The reference slews the gate filters of the input-branch source and its cascode (about 150 pC in all) with its own 10 uA, so the preamplifier's currents and levels kept drifting for 20 to 30 us after the start-up branch released.

## What was seen

On the schematic core at tt the supply current was 2.729 mA 3 us into the bench's transient and 2.903 mA once settled. At ss_hot on the extracted core, xm2's current rose from 2.071 mA to 2.367 mA (14 %) during the run and the fold node from 0.604 V to 0.653 V. The levels bench at commit 5d11f56 printed least margins of 0.6 mV at ss_hot and 1.9 mV at ff_hot from that drifting state. With the fallback run lengthened to 100 us and nothing else changed, the same bench gave -30.5 mV at ss_hot (the source cascode, 50 mV over its saturation voltage being the window) and -3.0 mV at ff_hot (the sink cascode). So the earlier levels, supply and noise figures at the slow corners were taken with xm2 at 86 to 95 % of its current.

The lower bound of 130 us that the start-up row printed at ss_cold on the 1 ms ramp had the same cause. Its target was the idle current of a run from that unsettled state, 5.2 % under the settled current, so the ramp run settled to a current that the bench did not accept. It was not a second operating state.

## Fix

The reference runs at 100 uA, with the bias block's ib_pre sink ten units wide and the reference devices ten times wider. The filters are then slewed within a few microseconds, and the bench state 20 us after the supply ramp is settled at every corner (the note on the reference current for start-up gives the figures). The benches keep the 20 us fallback run.
