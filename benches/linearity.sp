linearity bench: 0.5 to 16 fc in one transient, peaks at the shaper output
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -5m 7u -5m 7.001u -15m 9u -15m 9.001u -35m 11u -35m 11.001u -75m
+ 13u -75m 13.001u -155m 15u -155m 15.001u -275m 17u -275m 17.001u -435m)
.control
set wr_singlescale
set wr_vecnames
save v(xchan.shaper) v(xchan.xpre.st)
optran 0 0 0 10n 20u 10u
tran 0.5n 17.4u 0 2n
let shaper = v(xchan.shaper)
let st_pre = v(xchan.xpre.st)
wrdata tran.txt shaper st_pre
echo "hit 5.0005e-6 0.5e-15" > hits.txt
echo "hit 7.0005e-6 1e-15" >> hits.txt
echo "hit 9.0005e-6 2e-15" >> hits.txt
echo "hit 11.0005e-6 4e-15" >> hits.txt
echo "hit 13.0005e-6 8e-15" >> hits.txt
echo "hit 15.0005e-6 12e-15" >> hits.txt
echo "hit 17.0005e-6 16e-15" >> hits.txt
.endc
.end
