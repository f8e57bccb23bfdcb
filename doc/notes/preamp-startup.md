# Preamplifier start-up stranded the input above its operating point

With the start-up branch as first drawn, a 1 us ramp at ss_hot left the input at 0.6 V and the
output at ground for tens of microseconds. The switch across Rf closed before the reference ran,
while the output floated high, and the input cascode's gate came from the filtered mirror, so the
input device could not pull the fold node down. When the bias arrived, the overcharged input
drove the fold node to ground, the start-up branch saw no high fold node and opened, and the
input could only discharge through Rf. The NMOS switches across the VDD-referred filters also
stayed open, since their nodes sit near VDD while the reference starts.

Fix: the start-up pull-up draws its current from the reference (xmpus), so st cannot rise before
the bias runs, and a weak always-on device holds it low until then. The input cascode gate is fed
from the unfiltered reference, then filtered by its own RC. The filter switches are PMOS, driven
by an inverted st. The test for a starved source compares a cascoded finger of xm2 against an
unfiltered copy of the reference, with cascoded sinks, because the NMOS Early voltage of about
2 V hid a 10 % difference.
