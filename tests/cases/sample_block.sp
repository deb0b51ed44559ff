* a sample block with two hold plates
.subckt tiq_sample vin vh smp_t smp_c vdd vss
xn vin smp_t vh vss sg13_lv_nmos w=1u l=0.13u
xc1 vh vss cap_cmim w=50u l=40u
xc2 vh vss cap_cmim
+ w=20u l=50u
.ends
