# The shaper output lagged and overshot at 16 fC at ss_cold

Once the preamplifier's charge gain rose from about 0.83 to 1, INL was 4.4 to 5.9 % at ss_cold and
2.3 to 2.7 % at ff_cold, while tt stayed at 0.1 to 0.4 %. Only the 16 fC hit was off: its peak per
fC was 15 % above the others at ss_cold and came 2 ns earlier. The lowpass 1 output scaled exactly
with charge, so the lowpass 2 stage was at fault. Its amplifier's output stage is a fixed PMOS
current source, and at 16 fC R3 (14.5 kohm) and its load asked for about 40 uA of the 45 uA that
the constant-gm bias gives at ss_cold.

Fix: R2, R3 and the level resistor at twice the impedance (20 kohm, 29 kohm, 20.6 kohm) with C3
halved, so the stage gain and time constant stay and the output current halves. INL is 0.02 to
0.12 % at ss_cold, tt and ff_cold.
