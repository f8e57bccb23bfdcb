pulse bench: 4 fc from the strip, gain and peaking time at the shaper output
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -40m)
.control
set wr_singlescale
set wr_vecnames
save v(xchan.shaper) v(xchan.xpre.st)
optran 0 0 0 10n 20u 10u
tran 0.2n 5.4u 0 1n
let shaper = v(xchan.shaper)
let st_pre = v(xchan.xpre.st)
wrdata tran.txt shaper st_pre
echo "hit 5.0005e-6 4e-15" > hits.txt
.endc
.end
