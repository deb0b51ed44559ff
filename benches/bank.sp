TIQ bank, DC thresholds with the strobe held on
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/tiq_clkbuf.sp
.include ../spice/tiq_array.sp
.include ../spice/tiq_latch.sp

.param vdd=1.2

* supplies, the kit buffers on their own rail
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* strobe and track held on through kit buffers
vsmp smp_in 0 {vdd}
vstb stb_in 0 {vdd}
xbuf_smp smp smp_in vdd_bench 0 sg13g2_buf_1
xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1

* input through the source resistance, pin with pad and wire estimate
vin vsrc 0 0
rsrc vsrc vh 1k
cpin vh 0 1p

xclkbuf smp stb smp_t smp_c en en_b en_w vdd 0 tiq_clkbuf
xarray vh en en_b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ vdd 0 tiq_array

* latches as the array's load
xlatch1 t1 tb1 en_w q1 qb1 vdd 0 tiq_latch
xlatch2 t2 tb2 en_w q2 qb2 vdd 0 tiq_latch
xlatch3 t3 tb3 en_w q3 qb3 vdd 0 tiq_latch
xlatch4 t4 tb4 en_w q4 qb4 vdd 0 tiq_latch
xlatch5 t5 tb5 en_w q5 qb5 vdd 0 tiq_latch
xlatch6 t6 tb6 en_w q6 qb6 vdd 0 tiq_latch
xlatch7 t7 tb7 en_w q7 qb7 vdd 0 tiq_latch
xlatch8 t8 tb8 en_w q8 qb8 vdd 0 tiq_latch
xlatch9 t9 tb9 en_w q9 qb9 vdd 0 tiq_latch
xlatch10 t10 tb10 en_w q10 qb10 vdd 0 tiq_latch
xlatch11 t11 tb11 en_w q11 qb11 vdd 0 tiq_latch
xlatch12 t12 tb12 en_w q12 qb12 vdd 0 tiq_latch
xlatch13 t13 tb13 en_w q13 qb13 vdd 0 tiq_latch
xlatch14 t14 tb14 en_w q14 qb14 vdd 0 tiq_latch
xlatch15 t15 tb15 en_w q15 qb15 vdd 0 tiq_latch

.dc vin 0 {0.9*vdd} 0.5m

.control
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
run
set wr_singlescale
set wr_vecnames
wrdata bank.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
