* silicon strip bench model: 10 pf to a clean node, 1 na of leakage with its shot noise,
* and charge through an injection capacitor from the drive node
.subckt detector in drive cdet=10p
cinj drive in 100f
cstrip in 0 {cdet-100f}
ileak in 0 1n
* 4kT/R equals 2qI at 1 na when R = 2kT/(qI), which is proportional to absolute temperature
rshot in shot 51.73meg tc1=3.3317e-3
* shot follows the input level through a 1 mhz low-pass, so rshot carries no dc current, also in a
* uic ramp, while its noise current still returns to ground in the shaper's band
ecopy copy 0 in 0 1
rcopy copy shot 159k
cshot shot 0 1p
.ends detector
