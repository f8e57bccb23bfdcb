# Comparator input baseline after the shaper rescaling

When the lowpass stages were rescaled for Cf at 200 fF (lowpass 1 at a gain of 12.6, lowpass 2 at 1.73), lowpass 1's output settled about 0.1 V higher at idle and lowpass 2 inverted it with more gain. The comparator input fell from 145 mV to 67 mV at tt, and the levels bench's follower window missed by 18 to 43 mV at all seven crossings (make crossings on the extracted core, commit 2d75b66).

Lowpass 2's level resistor went from 18.1 kΩ to 15.5 kΩ, which sinks 2.7 µA more from its summing node and lifts its output by about 95 mV. The comparator input now sits at 145 mV at tt, 156 mV at ss_hot and 136 mV at ff_cold (idle transient of the channel on the schematic core), where it was before the rescaling.
