long noise bench: output and input-referred density at the shaper output, 1 hz to 10 ghz
.include $ROOT/benches/frame.sp
vsupply vdd_source 0 {vdd}
vdrive drive 0 dc 0 ac 1 pwl(0 0 5u 0 5.001u -10m)
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 20u 10u
noise v(xchan.shaper) vdrive dec 20 1 10g 1
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
set filetype=ascii
write noise_devices.raw
save v(xchan.shaper) v(xchan.xpre.st)
tran 0.2n 5.4u 0 1n
let shaper = v(xchan.shaper)
let st_pre = v(xchan.xpre.st)
wrdata tran.txt shaper st_pre
echo "hit 5.0005e-6 1e-15" > hits.txt
.endc
.end
