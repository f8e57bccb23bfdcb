.subckt channel vdd vss in out
xbias vdd vss ib_pre ib_lp1 ib_lp2 ib_fol bias
xpre vdd vss in in pre pz ib_pre preamp
xlp1 vdd vss pz sum1 sum1 out1 ib_lp1 lowpass1
xlp2 vdd vss out1 sum2 sum2 shaper ib_lp2 lowpass2
xfol vdd vss shaper out ib_fol follower
cwire_pre pre vss 20f
cwire_out1 out1 vss 10f
cwire_shaper shaper vss 10f
.ends channel
