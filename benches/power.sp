power bench: supply times the mean supply current of an idle transient
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 0
.control
set wr_singlescale
set wr_vecnames
save v(vdd) vsupply#branch v(xchan.xpre.st)
optran 0 0 0 10n 20u 10u
tran 2n 6u 0 10n
let supply = v(vdd)
let supply_current = vsupply#branch
let st_pre = v(xchan.xpre.st)
wrdata tran.txt supply supply_current st_pre
.endc
.end
