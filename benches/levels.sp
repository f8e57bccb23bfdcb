levels bench: each core device's room over its saturation voltage and each output's to the rails, idle and at the 16 fc peak
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 pwl(0 0 5u 0 5.001u -160m)
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(xchan.out1) v(xchan.shaper) v(xchan.xpre.st)
+ @n.xchan.xpre.xcore.xm1.nsg13_lv_nmos[vds] @n.xchan.xpre.xcore.xm1.nsg13_lv_nmos[vdss] @n.xchan.xpre.xcore.xm1c.nsg13_lv_nmos[vds]
+ @n.xchan.xpre.xcore.xm1c.nsg13_lv_nmos[vdss] @n.xchan.xpre.xcore.xm2.nsg13_lv_pmos[vds] @n.xchan.xpre.xcore.xm2.nsg13_lv_pmos[vdss]
+ @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[vds] @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[vdss] @n.xchan.xpre.xcore.xm3.nsg13_lv_pmos[vds]
+ @n.xchan.xpre.xcore.xm3.nsg13_lv_pmos[vdss] @n.xchan.xpre.xcore.xm4.nsg13_lv_nmos[vds] @n.xchan.xpre.xcore.xm4.nsg13_lv_nmos[vdss]
+ @n.xchan.xpre.xcore.xm4c.nsg13_lv_nmos[vds] @n.xchan.xpre.xcore.xm4c.nsg13_lv_nmos[vdss] @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[gm]
+ @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[gds] @n.xchan.xpre.xcore.xm2.nsg13_lv_pmos[gds]
optran 0 0 0 10n 20u 10u
tran 0.5n 5.5u 4.5u 2n

* each core device against its own saturation voltage. the kit's psp gives a pmos's vds and vdss
* as source-to-drain values, positive in saturation, so one form serves both types
let vdss_input = @n.xchan.xpre.xcore.xm1.nsg13_lv_nmos[vdss]
let margin_input = @n.xchan.xpre.xcore.xm1.nsg13_lv_nmos[vds] - vdss_input
let vdss_input_cascode = @n.xchan.xpre.xcore.xm1c.nsg13_lv_nmos[vdss]
let margin_input_cascode = @n.xchan.xpre.xcore.xm1c.nsg13_lv_nmos[vds] - vdss_input_cascode
let vdss_source = @n.xchan.xpre.xcore.xm2.nsg13_lv_pmos[vdss]
let margin_source = @n.xchan.xpre.xcore.xm2.nsg13_lv_pmos[vds] - vdss_source
let vdss_source_cascode = @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[vdss]
* the source cascode keeps 50 mv over its saturation voltage, so its output conductance
* holds against the supply step
let margin_source_cascode = @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[vds] - vdss_source_cascode - 50m
let vdss_fold_cascode = @n.xchan.xpre.xcore.xm3.nsg13_lv_pmos[vdss]
let margin_fold_cascode = @n.xchan.xpre.xcore.xm3.nsg13_lv_pmos[vds] - vdss_fold_cascode
let vdss_sink = @n.xchan.xpre.xcore.xm4.nsg13_lv_nmos[vdss]
let margin_sink = @n.xchan.xpre.xcore.xm4.nsg13_lv_nmos[vds] - vdss_sink
let vdss_sink_cascode = @n.xchan.xpre.xcore.xm4c.nsg13_lv_nmos[vdss]
let margin_sink_cascode = @n.xchan.xpre.xcore.xm4c.nsg13_lv_nmos[vds] - vdss_sink_cascode

* amplifier outputs within 0.1 v of either rail
let margin_lowpass1_low = v(xchan.out1) - 0.1
let margin_lowpass1_high = v(vdd) - v(xchan.out1) - 0.1
let margin_shaper_low = v(xchan.shaper) - 0.1
let margin_shaper_high = v(vdd) - v(xchan.shaper) - 0.1
let margin_follower = v(out) - 0.1

* source cascode and source at the operating point
let cascode_gain = @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[gm] / @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[gds]
let cascode_vds = @n.xchan.xpre.xcore.xm2c.nsg13_lv_pmos[vds]
let source_gds = @n.xchan.xpre.xcore.xm2.nsg13_lv_pmos[gds]
let st_pre = v(xchan.xpre.st)
wrdata levels.txt margin_input margin_input_cascode margin_source margin_source_cascode
+ margin_fold_cascode margin_sink margin_sink_cascode margin_lowpass1_low margin_lowpass1_high
+ margin_shaper_low margin_shaper_high margin_follower
+ vdss_input vdss_input_cascode vdss_source vdss_source_cascode vdss_fold_cascode vdss_sink
+ vdss_sink_cascode cascode_gain cascode_vds source_gds st_pre
echo "hit 5e-6 16e-15" > hits.txt
.endc
.end
