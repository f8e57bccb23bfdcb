.include $ROOT/benches/detector.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/lowpass1.sp
.include $ROOT/cells/lowpass2.sp
.include $ROOT/cells/channel.sp
rsupply vdd_source vdd 0.5
xchan vdd 0 in out channel
xdet in drive detector
xcomp out 0 cap_cmim w=8.11u l=8.11u
.options method=gear reltol=1e-4
