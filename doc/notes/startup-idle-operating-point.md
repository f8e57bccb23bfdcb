# The startup bench's idle run found no operating point at ss_cold

Once the preamplifier periphery carried its wire loads and the folded cascode's n-well capacitance,
the startup bench's idle run at ss_cold stopped with "Transient op failed, timestep too small".
Gmin and source stepping fail at ss_cold for this channel, so every bench rests on the transient
operating point there. The startup deck was the only transient deck without the ramp settings
that the others give it (optran 0 0 0 10n 20u 10u), so it used ngspice's default, which did not
converge. The deck now sets them before its idle run. The ramp runs start from uic and do not use
them. At ss_cold the start-up then reads 8.1 us on the 1 us ramp and 0 on the 1 ms ramp.
