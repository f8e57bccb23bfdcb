long linearity bench: 1 to 16 fc in 1 fc steps, 2 us apart, peaks at the shaper output
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -10m 7u -10m 7.001u -30m 9u -30m 9.001u -60m 11u -60m
+ 11.001u -100m 13u -100m 13.001u -150m 15u -150m 15.001u -210m 17u -210m 17.001u -280m
+ 19u -280m 19.001u -360m 21u -360m 21.001u -450m 23u -450m 23.001u -550m 25u -550m
+ 25.001u -660m 27u -660m 27.001u -780m 29u -780m 29.001u -910m 31u -910m 31.001u -1050m
+ 33u -1050m 33.001u -1200m 35u -1200m 35.001u -1360m)
* the transient takes a 0.5 ns step, because at 2 ns the gain reads 0.5 % high
.control
set wr_singlescale
set wr_vecnames
save v(xchan.shaper) v(xchan.xpre.st)
optran 0 0 0 10n 20u 10u
tran 0.1n 37u 0 0.5n
let shaper = v(xchan.shaper)
let st_pre = v(xchan.xpre.st)
wrdata tran.txt shaper st_pre
echo "hit 5.0005e-6 1e-15" > hits.txt
echo "hit 7.0005e-6 2e-15" >> hits.txt
echo "hit 9.0005e-6 3e-15" >> hits.txt
echo "hit 11.0005e-6 4e-15" >> hits.txt
echo "hit 13.0005e-6 5e-15" >> hits.txt
echo "hit 15.0005e-6 6e-15" >> hits.txt
echo "hit 17.0005e-6 7e-15" >> hits.txt
echo "hit 19.0005e-6 8e-15" >> hits.txt
echo "hit 21.0005e-6 9e-15" >> hits.txt
echo "hit 23.0005e-6 10e-15" >> hits.txt
echo "hit 25.0005e-6 11e-15" >> hits.txt
echo "hit 27.0005e-6 12e-15" >> hits.txt
echo "hit 29.0005e-6 13e-15" >> hits.txt
echo "hit 31.0005e-6 14e-15" >> hits.txt
echo "hit 33.0005e-6 15e-15" >> hits.txt
echo "hit 35.0005e-6 16e-15" >> hits.txt
.endc
.end
