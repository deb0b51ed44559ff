* the same top level with a width that names no parameter

.subckt lef_top a y vdd vss
xgate y a vss vss sg13_lv_nmos w={wx} l=0.13u ng=1
.ends lef_top
