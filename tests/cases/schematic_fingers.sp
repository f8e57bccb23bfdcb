* schematic partner of the extracted fingers case: one device on a and b, a second gate
.subckt cell a b g h vss
xin b g a vss sg13_lv_nmos w=30u l=0.5u ng=3
xside a h b vss sg13_lv_nmos w=10u l=0.5u
.ends cell
