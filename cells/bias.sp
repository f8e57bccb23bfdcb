.subckt bias vdd vss ib_pre ib_lp1 ib_lp2 ib_fol

* fingers stay at 8 um or less because the kit pmos model shows a false
* threshold rise above about 16 um per finger.

* pmos mirror
xmpa pa vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 ; gm/id 16 at l=2u (table): 0.21 ua/um, vsg 0.43 v
xmpb pb vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 ; matched to xmpa
xmpo po vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=3 ; matched to xmpa, feeds the output diode
xmpca vca2 vcp pa vdd sg13_lv_pmos w=48u l=2u ng=6 ; gm/id 20 at l=2u (table): 0.1 ua/um, low vsg for headroom
xmpcb vbp vcp pb vdd sg13_lv_pmos w=48u l=2u ng=6 ; as xmpca, gain 440 shields pb from vbp
xmpco vcn vcp po vdd sg13_lv_pmos w=48u l=2u ng=6 ; as xmpca

* nmos pair
xrn2 vca2 vca vss rppd w=1u l=95u ; 25 kohm, 0.12 v across xmncb at tt
xrn vca vna vss rppd w=1u l=140u ; 36 kohm, lifts vca 0.18 v so xmnb keeps 0.14 v
xmna vna vna vss vss sg13_lv_nmos w=8u l=4u ; gm/id 14 at l=4u (table): 0.63 ua/um
xmncb2 vbp vca2 nb2 vss sg13_lv_nmos w=24u l=2u ng=3 ; gm/id 23 at l=2u (table): 0.21 ua/um, vdsat 0.12 v
xmncb nb2 vca nb vss sg13_lv_nmos w=24u l=2u ng=3 ; as xmncb2, second cascode keeps nb off vbp
xmnb nb vna ns vss sg13_lv_nmos w=8u l=4u m=8 ; k = 8 units of xmna, loop gain 0.5
xr ns vss vss rppd w=1u l=72.5u ; 19 kohm sets 10 ua at tt

* the off current of xmleak holds vna at zero when the core is dead, so the
* zero state stays stable at the leaky corners. it takes 12 na at tt and
* 0.36 ua at ff_hot from the core.
xmleak vna vss vss vss sg13_lv_nmos w=32u l=1u ng=4 ; off-state leaker, short l for leakage

* pmos cascode bias
xmnd vcp vna vss vss sg13_lv_nmos w=8u l=4u ; copy of xmna
xmpbt vcp vcp pbias vdd sg13_lv_pmos w=48u l=2u ng=6 ; same density as the pmos cascodes, so mirror vsd = i*r3
xr3 vdd pbias vss rppd w=1u l=100u ; 26 kohm, 0.15 v vsd on the pmos mirror at tt

* xmstart is the start-up device. it follows st and holds vca2 above about
* v(st) - vth until the loop carries itself. once running it is off:
* v(st) - v(vca2) stays below 0.2 v, at least 0.22 v under its threshold
* (0.24 to 0.40 v), and its current is below 1 na.
xmpull st vss vdd vdd sg13_lv_pmos w=0.15u l=80u ; long and narrow: 70 na at tt
xmsd1 st st sm vss sg13_lv_nmos w=0.3u l=8u ; two long diodes put st near two thresholds
xmsd2 sm sm vss vss sg13_lv_nmos w=0.3u l=8u ; as xmsd1
xmstart vdd st vca2 vss sg13_lv_nmos w=1u l=1u ; small, only charges vca2

* output diode
xrno vcn vn vss rppd w=1u l=131u ; 34 kohm, sink bottom vds 0.21 v at tt
xmno vn vn vss vss sg13_lv_nmos w=16u l=8u ng=2 ; one sink unit at 5 ua, keeps the sink gates off the loop

* sinks
xms1 n1 vn vss vss sg13_lv_nmos w=160u l=8u ng=20 m=2 ; ten units of xms2: 100 ua slews the preamplifier's gate filters
xmc1 ib_pre vcn n1 vss sg13_lv_nmos w=240u l=4u ng=30 m=2 ; ten units of xmc2
xms2 n2 vn vss vss sg13_lv_nmos w=16u l=8u ng=2 m=2 ; gm/id 14 (table at l=4u, same id*l/w): 256 um2 for 0.5 % pair sigma
xmc2 ib_lp1 vcn n2 vss sg13_lv_nmos w=24u l=4u ng=3 m=2 ; gm/id 19 at l=4u (table): 0.21 ua/um, gain 53
xms3 n3 vn vss vss sg13_lv_nmos w=16u l=8u ng=2 m=2 ; as xms2
xmc3 ib_lp2 vcn n3 vss sg13_lv_nmos w=24u l=4u ng=3 m=2 ; as xmc2
xms4 n4 vn vss vss sg13_lv_nmos w=16u l=8u ng=2 m=2 ; as xms2
xmc4 ib_fol vcn n4 vss sg13_lv_nmos w=24u l=4u ng=3 m=2 ; as xmc2

* wire loads
cwire_vn vn vss 5f
cwire_vcn vcn vss 5f
cwire_vbp vbp vss 3f
cwire_vcp vcp vss 3f

.ends bias
