* thermometer to binary encoder of the tiq converter

* 2:1 transmission-gate multiplexer, y = s ? one : zero
.subckt tiq_encoder_mux zero one s sb y vdd vss
xone_n y s one vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ q8 and qb8 drive eight gates each
xone_p y sb one vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xzero_n y sb zero vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xzero_p y s zero vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends tiq_encoder_mux

* output buffer
.subckt tiq_encoder_buffer a y vdd vss
xfirst_n mid a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfirst_p mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlast_n y mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ flip-flop input and 10 fF of wire to the pin
xlast_p y mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends tiq_encoder_buffer

.subckt tiq_encoder q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ b0 b1 b2 b3 vdd vss

* b3
xbuffer3 q8 b3 vdd vss tiq_encoder_buffer

* b2
xmux2 q4 q12 q8 qb8 m2 vdd vss tiq_encoder_mux
xbuffer2 m2 b2 vdd vss tiq_encoder_buffer

* b1
xmux1_low q2 q6 q4 qb4 m1_low vdd vss tiq_encoder_mux
xmux1_high q10 q14 q12 qb12 m1_high vdd vss tiq_encoder_mux
xmux1 m1_low m1_high q8 qb8 m1 vdd vss tiq_encoder_mux
xbuffer1 m1 b1 vdd vss tiq_encoder_buffer

* b0
xmux0_1 q1 q3 q2 qb2 m0_1 vdd vss tiq_encoder_mux
xmux0_5 q5 q7 q6 qb6 m0_5 vdd vss tiq_encoder_mux
xmux0_9 q9 q11 q10 qb10 m0_9 vdd vss tiq_encoder_mux
xmux0_13 q13 q15 q14 qb14 m0_13 vdd vss tiq_encoder_mux
xmux0_low m0_1 m0_5 q4 qb4 m0_low vdd vss tiq_encoder_mux
xmux0_high m0_9 m0_13 q12 qb12 m0_high vdd vss tiq_encoder_mux
xmux0 m0_low m0_high q8 qb8 m0 vdd vss tiq_encoder_mux
xbuffer0 m0 b0 vdd vss tiq_encoder_buffer

.ends tiq_encoder
