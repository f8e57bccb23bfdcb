supply bench: 20 mv up and down on the supply with 1 ns edges, shaper output against its baseline
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 pwl(0 {vdd} 5u {vdd} 5.001u {vdd+0.02} 8u {vdd+0.02} 8.001u {vdd})
vdrive drive 0 0
.control
set wr_singlescale
set wr_vecnames
save v(xchan.shaper) v(xchan.xpre.st) v(xchan.xpre.fold) v(xchan.xpre.xcore.src) v(in) v(vdd)
+ @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[ids] @n.xchan.xpre.xcore.xm4c.nsg13_lv_nmos[ids]
optran 0 0 0 10n 20u 10u
tran 0.5n 11u 0 2n
let shaper = v(xchan.shaper)
let st_pre = v(xchan.xpre.st)
let fold = v(xchan.xpre.fold)
let source = v(xchan.xpre.xcore.src)
let input = v(in)
let branch = @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[ids]
let sink = @n.xchan.xpre.xcore.xm4c.nsg13_lv_nmos[ids]
let supply = v(vdd)
wrdata tran.txt shaper fold source input branch sink supply st_pre
echo "hit 5e-6 0" > hits.txt
echo "hit 8e-6 0" >> hits.txt
.endc
.end
