stability bench: loop gain of the preamplifier at 10 pf and 1 pf and of each low-pass stage
.include $ROOT/benches/detector.sp
.include $ROOT/cells/preamp.sp
.include $ROOT/cells/lowpass1.sp
.include $ROOT/cells/lowpass2.sp
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vdrive drive 0 0

* channel with its three loops opened by probes, on a 10 pf strip
xbias vdd 0 ib_pre ib_lp1 ib_lp2 ib_fol bias
xdet in drive detector
xpre vdd 0 in gate pre pz ib_pre preamp
vpre gate in dc 0 ac 0
ipre 0 gate dc 0 ac 0
xlp1 vdd 0 pz sum1 gate1 out1 ib_lp1 lowpass1
vlp1 gate1 sum1 dc 0 ac 0
ilp1 0 gate1 dc 0 ac 0
xlp2 vdd 0 out1 sum2 gate2 shaper ib_lp2 lowpass2
vlp2 gate2 sum2 dc 0 ac 0
ilp2 0 gate2 dc 0 ac 0
xfol vdd 0 shaper out ib_fol follower
xcomp out 0 cap_cmim w=8.11u l=8.11u

* the same on an unbonded 1 pf strip, where the preamplifier's feedback factor is largest
xbias_b vdd 0 ib_pre_b ib_lp1_b ib_lp2_b ib_fol_b bias
xdet_b in_b drive detector cdet=1p
xpre_b vdd 0 in_b gate_b pre_b pz_b ib_pre_b preamp
vpre_b gate_b in_b dc 0 ac 0
ipre_b 0 gate_b dc 0 ac 0
xlp1_b vdd 0 pz_b sum1_b sum1_b out1_b ib_lp1_b lowpass1
xlp2_b vdd 0 out1_b sum2_b sum2_b shaper_b ib_lp2_b lowpass2
xfol_b vdd 0 shaper_b out_b ib_fol_b follower
xcomp_b out_b 0 cap_cmim w=8.11u l=8.11u

.options method=gear reltol=1e-4 itl1=500 itl6=200 gminsteps=40
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 10n 20u 10u
op
let st_pre = v(xpre.st)
let st_pre_b = v(xpre_b.st)
echo "st_pre $&st_pre" > state.txt
echo "st_pre_b $&st_pre_b" >> state.txt

* each loop by voltage and then current injection at its probe, combined as Middlebrook does,
* because the input gate is no high impedance against a 1 pf strip

alter @vpre[acmag] = 1
ac dec 20 1k 10g
let tv = -v(in)/v(gate)
alter @vpre[acmag] = 0
alter @ipre[acmag] = 1
ac dec 20 1k 10g
let ti = vpre#branch/(1 - vpre#branch)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_pre_10p.txt loop
alter @ipre[acmag] = 0

alter @vpre_b[acmag] = 1
ac dec 20 1k 10g
let tv = -v(in_b)/v(gate_b)
alter @vpre_b[acmag] = 0
alter @ipre_b[acmag] = 1
ac dec 20 1k 10g
let ti = vpre_b#branch/(1 - vpre_b#branch)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata loop_pre_1p.txt loop
alter @ipre_b[acmag] = 0

alter @vlp1[acmag] = 1
ac dec 20 1k 10g
let tv = -v(sum1)/v(gate1)
alter @vlp1[acmag] = 0
alter @ilp1[acmag] = 1
ac dec 20 1k 10g
let ti = vlp1#branch/(1 - vlp1#branch)
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
wrdata loop_lowpass1.txt loop
alter @ilp1[acmag] = 0

alter @vlp2[acmag] = 1
ac dec 20 1k 10g
let tv = -v(sum2)/v(gate2)
alter @vlp2[acmag] = 0
alter @ilp2[acmag] = 1
ac dec 20 1k 10g
let ti = vlp2#branch/(1 - vlp2#branch)
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
wrdata loop_lowpass2.txt loop
alter @ilp2[acmag] = 0
.endc
.end
