# Mismatch outside signoff

The IHP models carry their mismatch in separate library sections. Loading `mos_ss_mismatch`
in place of `mos_ss` (and `res_wcs_mismatch`, `cap_wcs_mismatch` for the passives) gives every
device its own `agauss` draw of threshold, mobility, width and length, and `.option seed=N` fixes
the draw. This is what signoff writes into each sample's deck, with sample N on seed N, so the
mismatch run loads the same sections through the kit's corner lines and sets the same seeds.

Checked on the settling bench at ss_hot: the runs outside signoff on seeds 1 and 2 gave 2.179 %
and 1.806 %, the same as signoff's samples 1 and 2 of the settling_mismatch row run at ss_hot.

`signoff sim CONFIG BENCH --corner C --samples N` samples only the rows that ask for samples.
It serves for the settling bench, whose mismatch row has 16 samples, but not for the channel
bench, which no row samples. By default it also runs more simulations at once than the two
allowed here, so `-j 2` is needed.

## Misses found

In the first cut the residual after 16 fC went over 2 % at ss_hot in 6 of 16 samples (worst
2.26 %, seed 13), while the locked mismatch row runs at tt only, where the worst was 0.91 %. The
comparator-input baseline had a sigma of about 51 mV at every corner (137 to 343 mV at tt).

With the boosted preamplifier cascodes and the shaper's final values, no sample misses: the worst
residual is 0.88 % (ss_hot, seed 1), and the baseline's sigma is 8 to 9 mV at each of tt, ss_hot
and ff_cold. The figures are in Mismatch of the baseline and the settling residual, under Samples.

## On the extracted core

The mismatch run now takes the preamplifier core from its merged extraction and adds the pulse
bench, so the record also holds the gain at the comparator input (every hit of the channel bench)
and at the shaper output, and the peaking time. Seed 8 at ff_cold, which found no operating point
on the schematic, runs to the end on the extracted core, and no sample of the 144 runs fails or
misses a row. The figures are in Mismatch of the baseline, the settling residual and the gain.

The gain leaves little room for mismatch at the two ends of the window. At ss_hot the comparator
input's gain at 1 fC has a mean of 16.34 mV/fC and a sigma of 0.13 mV/fC over the 16 samples, so
the 16 mV/fC floor lies 2.6 sigma below it (least sample 16.08, seed 8, at 16 fC). At ff_cold the
shaper's gain has a mean of 23.64 mV/fC and a sigma of 0.20 mV/fC, so the 24 mV/fC ceiling lies
1.8 sigma above it (greatest sample 23.94, seed 4). Moving the gain down would share the two
distances, about 2.2 sigma each, because the corner spread from the lowest comparator gain to the
highest shaper gain (16.35 to 23.59 mV/fC without mismatch, a ratio of 1.44) nearly fills the
window's ratio of 1.5. A 3 sigma margin at both ends needs a smaller spread over the corners, such
as a follower gain that does not fall at ss_hot or a charge gain that varies less with process.
