* a hold plate without its size
.subckt tiq_sample vin vh smp_t smp_c vdd vss
xc1 vh vss cap_cmim w=50u
.ends
