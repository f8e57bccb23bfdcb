core bench: preamplifier output step per unit charge, drawn core on its schematic periphery
.include $ROOT/cells/bias.sp
.include $ROOT/cells/preamp_bias.sp
.include $ROOT/cells/amp.sp
.include $ROOT/cells/follower.sp
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -40m)
.control
save v(xchan.pre)
optran 0 0 0 10n 20u 10u
tran 0.2n 5.3u 0 1n
* 4 fc arrives at 5.0005 us; the reset's 260 ns decay is slow against the rise
meas tran base avg v(xchan.pre) from=4.9u to=5u
meas tran top max v(xchan.pre) from=5u to=5.2u
let step_mv_fc = (top - base) * 1e3 / 4
print step_mv_fc
.endc
.end
