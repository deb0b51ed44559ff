* tiq_adc top level
.subckt tiq_adc vin smp stb fast b0 b1 b2 b3 vdd vss

* Wire loads are estimates from the floor plan at 0.2 fF/um plus about 0.3 fF for each via
* and branch, on the wire between blocks only. Each sits beside the instance that drives its net.

xclkbuf smp stb smp_t smp_c en en_b en_w vdd vss tiq_clkbuf
cwire_smp smp vss 2f $ pin to the clock buffer, 10 um
cwire_stb stb vss 2f
cwire_smp_t smp_t vss 6f $ left edge to the switch, 25 um and four branches
cwire_smp_c smp_c vss 6f
cwire_en en vss 3f $ to the array's rails, whose own wire is in its extraction
cwire_en_b en_b vss 3f
cwire_en_w en_w vss 25f $ along the latch row, 125 um and fifteen branches

xsample vin vh smp_t smp_c fast vdd vss tiq_sample
cwire_vin vin vss 3f $ pin to the switch, 10 um
cwire_fast fast vss 4f $ bottom edge to the switch, 20 um
cwire_vh vh vss 20f $ MIM bank to the switch and the array's bus

xarray vh en en_b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ vdd vss tiq_array
* each channel straight down to its latch, 6 um
cwire_t1 t1 vss 1.5f
cwire_tb1 tb1 vss 1.5f
cwire_t2 t2 vss 1.5f
cwire_tb2 tb2 vss 1.5f
cwire_t3 t3 vss 1.5f
cwire_tb3 tb3 vss 1.5f
cwire_t4 t4 vss 1.5f
cwire_tb4 tb4 vss 1.5f
cwire_t5 t5 vss 1.5f
cwire_tb5 tb5 vss 1.5f
cwire_t6 t6 vss 1.5f
cwire_tb6 tb6 vss 1.5f
cwire_t7 t7 vss 1.5f
cwire_tb7 tb7 vss 1.5f
cwire_t8 t8 vss 1.5f
cwire_tb8 tb8 vss 1.5f
cwire_t9 t9 vss 1.5f
cwire_tb9 tb9 vss 1.5f
cwire_t10 t10 vss 1.5f
cwire_tb10 tb10 vss 1.5f
cwire_t11 t11 vss 1.5f
cwire_tb11 tb11 vss 1.5f
cwire_t12 t12 vss 1.5f
cwire_tb12 tb12 vss 1.5f
cwire_t13 t13 vss 1.5f
cwire_tb13 tb13 vss 1.5f
cwire_t14 t14 vss 1.5f
cwire_tb14 tb14 vss 1.5f
cwire_t15 t15 vss 1.5f
cwire_tb15 tb15 vss 1.5f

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

* latch outputs into the encoder row, longer for the selects of the upper mux levels
cwire_q1 q1 vss 2f $ a data input, 8 um
cwire_qb1 qb1 vss 2f
cwire_q2 q2 vss 3f $ one select and a data input, 15 um
cwire_qb2 qb2 vss 3f
cwire_q3 q3 vss 2f
cwire_qb3 qb3 vss 2f
cwire_q4 q4 vss 10f $ two selects and a data input, 40 um
cwire_qb4 qb4 vss 10f
cwire_q5 q5 vss 2f
cwire_qb5 qb5 vss 2f
cwire_q6 q6 vss 3f
cwire_qb6 qb6 vss 3f
cwire_q7 q7 vss 2f
cwire_qb7 qb7 vss 2f
cwire_q8 q8 vss 15f $ selects three muxes and drives b3, 60 um
cwire_qb8 qb8 vss 15f
cwire_q9 q9 vss 2f
cwire_qb9 qb9 vss 2f
cwire_q10 q10 vss 3f
cwire_qb10 qb10 vss 3f
cwire_q11 q11 vss 2f
cwire_qb11 qb11 vss 2f
cwire_q12 q12 vss 10f
cwire_qb12 qb12 vss 10f
cwire_q13 q13 vss 2f
cwire_qb13 qb13 vss 2f
cwire_q14 q14 vss 3f
cwire_qb14 qb14 vss 3f
cwire_q15 q15 vss 2f
cwire_qb15 qb15 vss 2f

xencoder q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ b0 b1 b2 b3 vdd vss tiq_encoder
cwire_b0 b0 vss 10f $ encoder to the pins at the bottom edge
cwire_b1 b1 vss 10f
cwire_b2 b2 vss 10f
cwire_b3 b3 vss 10f

.ends tiq_adc
