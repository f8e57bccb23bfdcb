.subckt preamp vdd vss in gate out pz ib
xcore vdd vss in gate out pz snk fold gfilt gcfilt g1c g3 nc nd vgf rep sense preamp_core
xbias vdd vss in out snk fold gfilt gcfilt g1c g3 nc nd vgf rep sense ib st preamp_bias
.ends preamp
