# Start-up slowed by the gate filters on the reference

After the second supply structure the supply current settles 21.7 us after the fast ramp at tt and 21.0 us at ss_hot (startup bench on the schematic core, `python3 -m opal_strip.bench startup tt`), against the 10 us row. At commit 093d565 it settled in 6.6 to 9.7 us.

## Cause

The reference's cascode node ib and its diode node refc drift for about 20 us after the start-up branch releases, while the bias generator's own output has settled by 5 us. ib carries the source cascode's gate filter, about 160 pF through 10 kΩ, and refc the source's gate filter, xm2's gate of about 80 pF at 5000 µm / 2 µm plus 9.6 pF through 33 kΩ. Both nodes are driven through xrc and the diode's own resistance, some 20 kΩ, so the reference settles with time constants of several microseconds, and every mirror on gfilt and gcfilt follows it. Two single changes on the schematic core at tt showed the share of each. With xrg halved the current settled at 19.6 us, and with the cascode gate filter at 50 pF instead of 150 pF it settled at 15.6 us. A start-up threshold of 90 % instead of 75 % changed nothing (20.4 us), so the release itself is not the limit.

## Status

Fixed, by the reference at 100 uA with a timed hold on the filter switches (the note on the reference current for start-up). The filters keep their size, so the supply row keeps what they give it. The start-up current now settles 3.7 to 5.7 us after 90 % of the fast ramp and the comparator input is ready 7.0 to 9.9 us after its end (signoff run on a clean clone of commit 281ea77).
