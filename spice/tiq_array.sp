* gated threshold-inverter quantizer array

* lenn and lenp stand for ln and lp, because ngspice reads ln as its log function
.subckt tiq_channel vh en en_b t tb vdd vss
+ wn=0.97u lenn=2u ngn=1 wp=3.08u lenp=1u ngp=1

* ratioed first inverter
* the gating devices sit between the drains and o1, never in the supply path, so the
* channels under vh stay formed and the strobe does not pull charge out of vh
xpm dp vh vdd vdd sg13_lv_pmos w={wp} l={lenp} ng={ngp}
xpg o1 en_b dp vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ lowest pmos vt, passes o1 near mid-supply at ss
xng o1 en dn vss sg13_lv_nmos w=1u l=0.3u ng=1 $ lower vt than minimum length at ss
xnm dn vh vss vss sg13_lv_nmos w={wn} l={lenn} ng={ngn}

* hold of o1 while the strobe is low
* A tri-state inverter from t closes a loop through the next three stages, so every node of
* the channel stays at the answer that its latch stored, and at the next rise only the write
* input that agrees with the latch is active. Minimum size, because o1 sets the decision time.
xkp kp t vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkpg o1 en kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xkng o1 en_b kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkn kn t vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* second inverter, unratioed
* Not gated: o1 sits at a rail while the strobe is low, so no current flows.
xp2 o2 o1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum length, least load on o1
xn2 o2 o1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ trip near vdd/2 with xp2

* gain booster
xp3 tb o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn3 tb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4 t tb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ latch write gate, wire and keeper, about 6 fF
xn4 t tb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* end dummy
* first-inverter devices alone, drains on their own rails, so vh sees the end channel's gate and
* no node floats at DC
.subckt tiq_dummy vh vdd vss
+ wn=0.97u lenn=2u ngn=1 wp=3.08u lenp=1u ngp=1
xpm vdd vh vdd vdd sg13_lv_pmos w={wp} l={lenp} ng={ngp}
xnm vss vh vss vss sg13_lv_nmos w={wn} l={lenn} ng={ngn}
.ends

.subckt tiq_array vh en en_b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ vdd vss

* end dummies, sized as their neighbours
xdum0 vh vdd vss tiq_dummy
+ wn=3.07u lenn=2u ngn=1 wp=1u lenp=1u ngp=1

* channels
* width ratios place the thresholds evenly at tt, ss, ff, sf and fs together (tt value
* beside each). Both devices are scaled down as far as 1 um2 of weak device allows, which
* holds the strobe charge below 5 pC at tt. Lengths of 1 and 2 um keep the thresholds
* ordered at ss, where short channels collapse.
xch1 vh en en_b t1 tb1 vdd vss tiq_channel
+ wn=3.07u lenn=2u ngn=1 wp=1u lenp=1u ngp=1 $ 0.401 V, nmos area for 1.3 mV sigma at ss
xch2 vh en en_b t2 tb2 vdd vss tiq_channel
+ wn=2.27u lenn=2u ngn=1 wp=1u lenp=1u ngp=1 $ 0.426 V
xch3 vh en en_b t3 tb3 vdd vss tiq_channel
+ wn=1.92u lenn=2u ngn=1 wp=1.19u lenp=1u ngp=1 $ 0.451 V
xch4 vh en en_b t4 tb4 vdd vss tiq_channel
+ wn=1.67u lenn=2u ngn=1 wp=1.44u lenp=1u ngp=1 $ 0.476 V
xch5 vh en en_b t5 tb5 vdd vss tiq_channel
+ wn=1.46u lenn=2u ngn=1 wp=1.75u lenp=1u ngp=1 $ 0.502 V
xch6 vh en en_b t6 tb6 vdd vss tiq_channel
+ wn=1.27u lenn=2u ngn=1 wp=2.11u lenp=1u ngp=1 $ 0.528 V
xch7 vh en en_b t7 tb7 vdd vss tiq_channel
+ wn=1.11u lenn=2u ngn=1 wp=2.55u lenp=1u ngp=1 $ 0.553 V
xch8 vh en en_b t8 tb8 vdd vss tiq_channel
+ wn=0.97u lenn=2u ngn=1 wp=3.08u lenp=1u ngp=1 $ 0.578 V
xch9 vh en en_b t9 tb9 vdd vss tiq_channel
+ wn=0.84u lenn=2u ngn=1 wp=3.73u lenp=1u ngp=1 $ 0.604 V
xch10 vh en en_b t10 tb10 vdd vss tiq_channel
+ wn=0.73u lenn=2u ngn=1 wp=4.55u lenp=1u ngp=1 $ 0.629 V
xch11 vh en en_b t11 tb11 vdd vss tiq_channel
+ wn=0.64u lenn=2u ngn=1 wp=5.44u lenp=1u ngp=2 $ 0.654 V
xch12 vh en en_b t12 tb12 vdd vss tiq_channel
+ wn=0.55u lenn=2u ngn=1 wp=6.78u lenp=1u ngp=2 $ 0.680 V
xch13 vh en en_b t13 tb13 vdd vss tiq_channel
+ wn=0.5u lenn=2u ngn=1 wp=9.18u lenp=1u ngp=2 $ 0.705 V
xch14 vh en en_b t14 tb14 vdd vss tiq_channel
+ wn=0.5u lenn=2u ngn=1 wp=13.74u lenp=1u ngp=3 $ 0.730 V
xch15 vh en en_b t15 tb15 vdd vss tiq_channel
+ wn=0.5u lenn=2u ngn=1 wp=21.4u lenp=1u ngp=5 $ 0.756 V, slowest decision at ss (16.5 ns)

xdum16 vh vdd vss tiq_dummy
+ wn=0.5u lenn=2u ngn=1 wp=21.4u lenp=1u ngp=5
.ends
