startup bench: supply ramps of 1 us and 1 ms from every node at 0 v, against the operating state
.include $ROOT/benches/frame.sp
.param vstart={vdd} ramp=1u
vsupply vdd_source 0 pwl(0 {vstart} {ramp} {vdd})
vdrive drive 0 0
.control
set wr_singlescale
set wr_vecnames
save v(vdd_source) v(vdd) vsupply#branch v(out) v(xchan.xpre.st) v(xchan.xbias.st) v(xchan.xbias.vca2)
optran 0 0 0 10n 20u 10u
tran 5n 10u 0 20n
let supply_source = v(vdd_source)
let supply = v(vdd)
let supply_current = vsupply#branch
let st_pre = v(xchan.xpre.st)
let st_bias = v(xchan.xbias.st) - v(xchan.xbias.vca2)
wrdata idle.txt supply_source supply supply_current out st_pre st_bias

alterparam vstart=0
reset
tran 5n 30u 0 10n uic
let supply_source = v(vdd_source)
let supply = v(vdd)
let supply_current = vsupply#branch
let st_pre = v(xchan.xpre.st)
let st_bias = v(xchan.xbias.st) - v(xchan.xbias.vca2)
wrdata ramp_fast.txt supply_source supply supply_current out st_pre st_bias

alterparam ramp=1m
reset
tran 50n 1.03m 0 50n uic
let supply_source = v(vdd_source)
let supply = v(vdd)
let supply_current = vsupply#branch
let st_pre = v(xchan.xpre.st)
let st_bias = v(xchan.xbias.st) - v(xchan.xbias.vca2)
wrdata ramp_slow.txt supply_source supply supply_current out st_pre st_bias
.endc
.end
