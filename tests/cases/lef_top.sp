* hierarchy of the LEF tests, with 3.33 um2 of gate on a

.subckt lef_leaf in out vdd vss
+ wn=1u
xn out in vss vss sg13_lv_nmos w={wn} l=0.5u ng=2
xp out in vdd vdd sg13_lv_pmos w=3u l=0.2u ng=3
.ends lef_leaf

.subckt lef_stage in out vdd vss
xfirst in mid vdd vss lef_leaf wn=2u
xsecond mid out vdd vss lef_leaf
xclamp in vss vss vss sg13_lv_nmos w=4u l=1u ng=1
cload in vss 5f
.ends lef_stage

.subckt lef_top a y vdd vss
xleft a left vdd vss lef_stage
xright a right vdd vss lef_stage
xgate y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
xhold y vss cap_cmim w=5u l=5u
xmerge left y vdd vss lef_leaf
.ends lef_top
