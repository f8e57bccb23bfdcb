# Shaper noise at the summing nodes

## Failure
The per-device noise listing of the first cut put 564 e rms of the ENC at tt (729 e at ss_hot) on
the devices of lowpass1, lowpass2 and the follower, against about 100 e for Rd, R2 and the shaper
amplifiers in the architecture's budget. The largest parts were the two level sinks (xml) at the
summing nodes with their mirrors and gate filters, R1 and R2, and the amplifiers' PMOS mirror and
bias devices.

## Cause
Current noise injected at sum1 or sum2 reaches the shaper output through one or two poles and no
differentiator, so everything from 1 kHz up to the shaping band counts, flicker included. The level
sinks were MOS copies at gm/ID 21, with about four times the noise of a resistor carrying the same
current from the same node, and their gate filters passed the flicker noise of the bias chain below
25 kHz. Amplifier noise at the summing nodes reaches the output with the low-frequency noise gain
of the shaper, which is the stage 2 gain for the lowpass1 amplifier and one more for lowpass2, so
the old split (stage 1 at 1.9, stage 2 at 6.2) made the amplifiers count about six times over. The
input stage's mirror at l=0.25u and its sink had channel noise comparable with the input device.

## Fix
- The level sinks are rppd resistors from each summing node to ground (138k and 10.3k). A resistor
  gives the least current noise for the headroom that the summing node leaves.
- The gain moved into lowpass1: R1 is 105k with C1 78 fF (stage gain 6.2), and lowpass2 runs at
  R3/R2 = 16.7k/10k. R1's current noise falls with its value, and the amplifiers' low-frequency
  noise gain falls with the stage 2 gain.
- The amplifier input stage runs at 60 uA instead of 40 uA. Its PMOS mirror has 1.67k source
  resistors (0.1 V) and its sink 2.5k (0.15 V), with a matching 15k under the bias diode. The sink's
  gate is fed from a 10 uA branch instead of 5 uA.
- A 200 ff capacitor at the lowpass2 output limits the amplifier's wideband output noise, which
  nothing after the shaper filters (about 14 % of the shaper's noise power lay above 100 MHz).

| corner | shaper devices before | after | channel ENC before | after |
|---|---|---|---|---|
| tt | 564 e | 196 e | 817 e | 624 e |
| ss_hot | 729 e | 245 e | 965 e | 677 e |
| ff_hot | 693 e | 239 e | 958 e | 704 e |

The shaper figures are the summed device totals of xlp1, xlp2 and xfol in the per-device listing
(`noise v(xchan.shaper) vdrive dec 10 1k 1g 1`), referred to the input by the bench's peak response
to one electron. The channel ENC is the noise bench's enc_e. The device totals of the listing add
up to 99.78 % (tt) and 99.77 % (ss_hot) of the integrated output noise.

What remains at tt is mostly the stage 1 network: Rd 95 e, R1 81 e and the level resistor 71 e. Rd is
set by Cpz and the time constant. The level resistor has to carry the DC current that the pole-zero
network sends through Rd (about 0.35 uA at ff_hot, which takes 37 mV off the lowpass1 level), so its
value follows the preamplifier's output level.

## Attempts that failed
- A resistor in place of the input stage sink (8k from node high) removed the sink noise but cut
  the first stage gain to about 9 and the channel gain by 15 %.
- A second-stage amplifier without the PMOS mirror gave the wrong polarity, because two common
  source stages do not invert.
- 70 uA in the input stage and 0.15 V across the mirror resistors put xm1 at Vds 0.12 V at ss_hot,
  below its Vdsat, and the peaking time reached 34 ns. The same current also raised the channel
  power by 0.13 mW, because the input stage carries it twice.
- A 400 fF output capacitor rang at the 16 fC peak at ss_cold (sum2 moved 47 mV), and R3 at 14k
  ran the class A output stage out of current on the rising edge at ss_cold.
- A 24 pF gate filter on the input stage sink lowered the bias flicker noise but stretched the
  start-up time at ss_cold to 9.9 us against 10 us.
