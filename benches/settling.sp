settling bench: 16 fc, distance from baseline between 175 ns and 1 us after the charge
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -160m)
.control
set wr_singlescale
set wr_vecnames
save v(xchan.shaper) v(xchan.xpre.st)
optran 0 0 0 10n 20u 10u
tran 0.5n 6.1u 0 2n
let shaper = v(xchan.shaper)
let st_pre = v(xchan.xpre.st)
wrdata tran.txt shaper st_pre
echo "hit 5.0005e-6 16e-15" > hits.txt
.endc
.end
