.subckt bias vdd vss ib_pre ib_lp1 ib_lp2 ib_fol

* pmos mirror
xmpa pa vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3
xmpb pb vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3
xmpo po vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3
xmpca vca2 vcp pa vdd sg13_lv_pmos w=48u l=2u ng=6
xmpcb vbp vcp pb vdd sg13_lv_pmos w=48u l=2u ng=6
xmpco vcn vcp po vdd sg13_lv_pmos w=48u l=2u ng=6

* nmos pair
xrn2 vca2 vca vss rppd w=1u l=95u
xrn vca vna vss rppd w=1u l=140u
xmna vna vna vss vss sg13_lv_nmos w=8u l=4u
xmleak vna vss vss vss sg13_lv_nmos w=16u l=1u
xmncb2 vbp vca2 nb2 vss sg13_lv_nmos w=24u l=2u ng=3
xmncb nb2 vca nb vss sg13_lv_nmos w=24u l=2u ng=3
xmnb nb vna ns vss sg13_lv_nmos w=8u l=4u m=4
xr ns vss vss rppd w=1u l=52.5u

* pmos cascode bias
xmnd vcp vna vss vss sg13_lv_nmos w=8u l=4u
xmpbt vcp vcp pbias vdd sg13_lv_pmos w=48u l=2u ng=6
xr3 vdd pbias vss rppd w=1u l=100u

* start-up
xmpull st vss vdd vdd sg13_lv_pmos w=0.15u l=80u
xmsd1 st st sm vss sg13_lv_nmos w=0.3u l=8u
xmsd2 sm sm vss vss sg13_lv_nmos w=0.3u l=8u
xmstart vdd st vca2 vss sg13_lv_nmos w=1u l=1u

* output diode
xrno vcn vn vss rppd w=1u l=131u
xmno vn vn vss vss sg13_lv_nmos w=16u l=8u ng=2

* sinks
xms1 n1 vn vss vss sg13_lv_nmos w=16u l=8u ng=2 m=2
xmc1 ib_pre vcn n1 vss sg13_lv_nmos w=24u l=4u ng=3 m=2
xms2 n2 vn vss vss sg13_lv_nmos w=16u l=8u ng=2 m=2
xmc2 ib_lp1 vcn n2 vss sg13_lv_nmos w=24u l=4u ng=3 m=2
xms3 n3 vn vss vss sg13_lv_nmos w=16u l=8u ng=2 m=2
xmc3 ib_lp2 vcn n3 vss sg13_lv_nmos w=24u l=4u ng=3 m=2
xms4 n4 vn vss vss sg13_lv_nmos w=16u l=8u ng=2 m=2
xmc4 ib_fol vcn n4 vss sg13_lv_nmos w=24u l=4u ng=3 m=2

.ends bias
