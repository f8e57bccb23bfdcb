channel bench: 1, 4 and 16 fc hits 1 us apart at the comparator input
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -10m 6u -10m 6.001u -50m 7u -50m 7.001u -210m)
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xchan.xpre.st)
optran 0 0 0 10n 20u 10u
tran 0.5n 7.3u 0 2n
let st_pre = v(xchan.xpre.st)
wrdata tran.txt out st_pre
echo "hit 5.0005e-6 1e-15" > hits.txt
echo "hit 6.0005e-6 4e-15" >> hits.txt
echo "hit 7.0005e-6 16e-15" >> hits.txt
.endc
.end
