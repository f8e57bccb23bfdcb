.subckt follower vdd vss in out ib

* bias
* 10 ua at gm/id 15, l=0.5u (table 0.923 ua/um)
xmb ib ib vdd vdd sg13_lv_pmos w=10.8u l=0.5u ng=2
* 5 ua, one finger of xmb
xmbn nbias ib vdd vdd sg13_lv_pmos w=5.4u l=0.5u
* 1 ua/um at l=1u, gm/id 18 (table)
xmn nbias nbias vss vss sg13_lv_nmos w=1u l=1u m=5

* follower
* 30 ua at 1 ua/um, l=0.5u and 10u fingers like the amp input device, so vgs tracks it over corners
xmf vdd in out vss sg13_lv_nmos w=30u l=0.5u ng=3
* 30 units of xmn, 28 ua; vdsat 0.13 v at out 0.15 v
xms out nbias vss vss sg13_lv_nmos w=1u l=1u m=30
cwire_out out vss 5f
.ends follower
