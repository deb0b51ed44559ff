* tiq_adc top level
.subckt tiq_adc vin smp stb fast b0 b1 b2 b3 vdd vss

* The wire between the blocks is drawn in layout/tiq_adc.py. Simulations of this schematic add the
* estimates of spice/tiq_adc_wires.sp, and the macro's own configuration takes its extraction.

xclkbuf smp stb smp_t smp_c en en_b en_w vdd vss tiq_clkbuf

xsample vin vh smp_t smp_c fast vdd vss tiq_sample
* the switch block's vh stub meets the array's bus

xarray vh en en_b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ vdd vss tiq_array
* each channel's t and tb run straight into its latch, which abuts the array

* latches, written by the late enable
xlatch1 t1 tb1 en_w q1 qb1 vdd vss tiq_latch
xlatch2 t2 tb2 en_w q2 qb2 vdd vss tiq_latch
xlatch3 t3 tb3 en_w q3 qb3 vdd vss tiq_latch
xlatch4 t4 tb4 en_w q4 qb4 vdd vss tiq_latch
xlatch5 t5 tb5 en_w q5 qb5 vdd vss tiq_latch
xlatch6 t6 tb6 en_w q6 qb6 vdd vss tiq_latch
xlatch7 t7 tb7 en_w q7 qb7 vdd vss tiq_latch
xlatch8 t8 tb8 en_w q8 qb8 vdd vss tiq_latch
xlatch9 t9 tb9 en_w q9 qb9 vdd vss tiq_latch
xlatch10 t10 tb10 en_w q10 qb10 vdd vss tiq_latch
xlatch11 t11 tb11 en_w q11 qb11 vdd vss tiq_latch
xlatch12 t12 tb12 en_w q12 qb12 vdd vss tiq_latch
xlatch13 t13 tb13 en_w q13 qb13 vdd vss tiq_latch
xlatch14 t14 tb14 en_w q14 qb14 vdd vss tiq_latch
xlatch15 t15 tb15 en_w q15 qb15 vdd vss tiq_latch

* the latch row abuts the encoder, which carries the selects' long wires

xencoder q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ b0 b1 b2 b3 vdd vss tiq_encoder

* decoupling under the vdd strap, below the clock buffer
xdecap vdd vss cap_cmim w=19.4u l=48u

.ends tiq_adc
