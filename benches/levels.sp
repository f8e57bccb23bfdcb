levels bench: distance of each node to the edge of its window, idle and at the 16 fc peak
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -160m)
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(xchan.pre) v(xchan.out1) v(xchan.shaper) v(xchan.xpre.st)
+ v(xchan.xpre.xcore.src1) v(xchan.xpre.fold) v(xchan.xpre.xcore.src) v(xchan.xpre.snk)
tran 0.5n 5.5u 4.5u 2n

* each saturated device is allowed 0.1 v across it
let margin_input = v(xchan.xpre.xcore.src1) - 0.1
let margin_input_cascode = v(xchan.xpre.fold) - v(xchan.xpre.xcore.src1) - 0.1
let margin_source = v(vdd) - v(xchan.xpre.xcore.src) - 0.1
let margin_source_cascode = v(xchan.xpre.xcore.src) - v(xchan.xpre.fold) - 0.1
let margin_fold_cascode = v(xchan.xpre.fold) - v(xchan.pre) - 0.1
let margin_sink = v(xchan.xpre.snk) - 0.1
let margin_sink_cascode = v(xchan.pre) - v(xchan.xpre.snk) - 0.1
let margin_lowpass1_low = v(xchan.out1) - 0.1
let margin_lowpass1_high = v(vdd) - v(xchan.out1) - 0.1
let margin_shaper_low = v(xchan.shaper) - 0.1
let margin_shaper_high = v(vdd) - v(xchan.shaper) - 0.1
let margin_follower = v(out) - 0.1
let st_pre = v(xchan.xpre.st)
wrdata levels.txt margin_input margin_input_cascode margin_source margin_source_cascode
+ margin_fold_cascode margin_sink margin_sink_cascode margin_lowpass1_low margin_lowpass1_high
+ margin_shaper_low margin_shaper_high margin_follower st_pre
.endc
.end
