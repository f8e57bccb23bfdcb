# A boosted source cascode cuts the supply step but costs 29 % of ENC

The supply step moves the shaper output by 26 mV at tt and 59 mV at ss_hot on the extracted core.
The input-branch source stack was rebuilt around a gain-boosted cascode, one structure in three
attempts, and measured on a working copy of the cells with the core drawn and extracted again each
time. It was not adopted, and the cells keep the filtered cascode.

## Structure

| Device | Size | Role |
|---|---|---|
| xm2c | 450 to 700 um / 0.13 um PMOS | source cascode, 0.2 to 0.3 pF of overlap and junction on fold against 0.7 pF |
| xb2, xb2r | NMOS pair, 10 uA a side, 20 uA tail on nc | compare src with rfa |
| xb2p, xb2q | 25 um / 0.5 um PMOS mirror | output y, referred to VDD |
| xb2f, xb2s | NMOS follower, 40 uA sink on nc | drives gcfilt from y |
| xrrf, xcrf | 200 kohm into 5 pF to VDD | rfa, the reference drain refa filtered |

The booster holds src on rfa, so xm2 keeps the Vsg and Vsd of xm2r whatever the cascode's own
gain. The periphery's cascodes move to a filtered gate of their own. The booster adds 60 uA, and
the channel draws 3.94 mW at tt.

## Attempts

Figures marked (s) are from `signoff sim` on the working copy. The others are from plain ngspice
decks made like the supply bench from the same corner headers and extracted core, reading the
largest shaper deviation after the first edge.

| Attempt | Change | tt | ss_hot | Other |
|---|---|---|---|---|
| before | filtered cascode, 1660 um / 0.25 um | 26.0 mV | 59.4 mV | ENC 612 e at tt |
| 1 | booster, 0.2 pF from y to VDD, xm2c 450 um | 16.8 mV (s) | 40.7 mV (s) | |
| 2 | as 1 with 4.4 pF from gcfilt to VDD | 19.8 mV | 52.9 mV | |
| 3 | y bare, pair 8 um / 2 um, xm2c 700 um, 19 pF on gfilt | 10.0 mV (s) | 17.5 mV (s) | 9.5, 10.2 and 9.8 mV at ss_cold, ff_cold and ff_hot (s); ENC 796 e at tt and 873 e at ff_hot (s); booster phase margin 8 deg at tt |
| 3, compensated | as 3 with 0.3 pF from y to VDD | 18.5 mV | 33.5 mV | phase margin 72, 80 and 68 deg at tt, ss_hot and ff_cold; ENC 789 e at tt and 815 e at ss_hot (s) |

Attempt 1 first sat its pair in triode at three corners (Vds 36 mV at ss_hot), because the small
cascode needs 0.6 to 0.7 V of Vsg and pulls gcfilt and y down. Higher-density pair devices and a
smaller follower put it back in saturation. In attempt 2 the capacitor on gcfilt held the gate
through the edge, but the 0.5 mS follower then took 20 ns to correct it, and src lagged 2 to 6.6 mV
meanwhile.

The booster's loop gain was read through a 0 V source in series with the pair's gate. Attempt 3
crossed at 160 MHz with 8 deg at tt and 23 deg at ss_hot, and its transients rang for 10 ns. Its
good figures came partly from the missing margin. With the dominant pole at y, the loop crosses at
25 to 60 MHz and the figure rises to 18.5 and 33.5 mV. The booster's DC gain is only 12 to 14,
set by its 0.5 um mirror, and a 1 um mirror added 1 dB.

## Why it was dropped

Its devices carry 38 % of the output noise power at tt, more than the input device (16 %). Their
input noise sits on src and reaches the branch through xm2's output conductance (0.6 to 0.8 mS),
since xm2 runs near the edge of saturation. Two fixes were tried. A 6 um / 2 um mirror for lower
gm left the pair's reference side in triode (Vds 12 mV), so src sat 140 mV off rfa and nothing
was regulated. xm2 at 5000 um / 2 um for a lower output conductance doubled the capacitance on
src, and the booster loop went unstable (phase margin −11 deg at tt). A quieter booster needs
about four times the current, 0.2 mW more, and the channel without the booster has 0.15 mW left
under its 4 mW.

What remained at ss_hot was a static branch change of 2 uA. The source's gate lagged 0.09 mV,
because src's lag at the edge pulls it through xm2's gate-drain overlap and the gate filter then
holds the lag for microseconds. The PMOS reference drain refa moves 0.9 mV less than VDD in 20 mV.

## Next step

The capacitance from fold to nodes that follow VDD must fall to about 0.13 pF to keep the fold
charge in its share of 5 mV, which is less than any PMOS cascode that carries 2.5 mA (its gate,
well and source all follow VDD). That share needs a replica of the fold charge, driven by an
inverted copy of the step, taken back out of fold. The branch share needs either a booster with
about four times the current, or more headroom for xm2 (Cf and Cpz scaled together, which frees
about 50 mV of output swing), so that its output conductance falls.
