# The width sweep stopped when the noise bench gained a second figure

The width bench unpacked the noise figures as a single value. Once the noise bench also printed
the input device's share, the sweep stopped at tt with 'too many values to unpack', and the
width row had no figure in the CI run on a clean clone of commit f771f2e.

Fix: the sweep reads enc_e by name. In the CI run of commit a783e34 it gives 0.19 % at tt, with the
minimum at 1.4 times the chosen width.
