* mosfet_count_case.spice: a two-level hierarchy of known device counts
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
cl y vss 1f
.ends buf
.subckt top a y vdd vss
xb1 a m1 vdd vss buf
xb2 m1 m2 vdd vss buf
xi m2 y vdd vss inv
xc y vss cap_cmim w=4u l=4u
m1 y a vss vss nfet w=1u l=1u
.ends top
.subckt holder a
xq a b missing_cell
.ends holder
