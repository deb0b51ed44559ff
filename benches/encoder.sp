TIQ encoder, settling after every code step
.lib cornerMOSlv.lib mos_tt
.include ../spice/tiq_encoder.sp

.param vdd=1.2
vdd vdd 0 {vdd}

* Thermometer codes, one every 5 ns with 100 ps steps: the walk up and down, then every
* pair of codes that flips all four bits in both directions and a few more large jumps.
vcode code 0 pwl(
+ 0 0  5n 0 5.1n 1  10n 1 10.1n 2  15n 2 15.1n 3  20n 3 20.1n 4  25n 4 25.1n 5
+ 30n 5 30.1n 6  35n 6 35.1n 7  40n 7 40.1n 8  45n 8 45.1n 9  50n 9 50.1n 10  55n 10 55.1n 11
+ 60n 11 60.1n 12  65n 12 65.1n 13  70n 13 70.1n 14  75n 14 75.1n 15  80n 15 80.1n 14  85n 14 85.1n 13
+ 90n 13 90.1n 12  95n 12 95.1n 11  100n 11 100.1n 10  105n 10 105.1n 9  110n 9 110.1n 8  115n 8 115.1n 7
+ 120n 7 120.1n 6  125n 6 125.1n 5  130n 5 130.1n 4  135n 4 135.1n 3  140n 3 140.1n 2  145n 2 145.1n 1
+ 150n 1 150.1n 0  155n 0 155.1n 15  160n 15 160.1n 0  165n 0 165.1n 14  170n 14 170.1n 1  175n 1 175.1n 13
+ 180n 13 180.1n 2  185n 2 185.1n 12  190n 12 190.1n 3  195n 3 195.1n 11  200n 11 200.1n 4  205n 4 205.1n 10
+ 210n 10 210.1n 5  215n 5 215.1n 9  220n 9 220.1n 6  225n 6 225.1n 8  230n 8 230.1n 7  235n 7 235.1n 0
+ 240n 0 240.1n 8  245n 8 245.1n 15  250n 15 250.1n 7  255n 7 255.1n 3  260n 3 260.1n 12  265n 12 265.1n 2
+ 270n 2 270.1n 13  275n 13 275.1n 1  280n 1 280.1n 14  285n 14 285.1n 0  290n 0 290.1n 4  295n 4 295.1n 11
+ 300n 11 300.1n 5  305n 5 305.1n 10  310n 10 310.1n 6  315n 6 315.1n 9  320n 9 320.1n 0
+ )

* complementary sources of each latch, set when the code reaches k
bset1 set1 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 0.5)))
bclear1 clear1 0 v = v(vdd) - v(set1)
bset2 set2 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 1.5)))
bclear2 clear2 0 v = v(vdd) - v(set2)
bset3 set3 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 2.5)))
bclear3 clear3 0 v = v(vdd) - v(set3)
bset4 set4 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 3.5)))
bclear4 clear4 0 v = v(vdd) - v(set4)
bset5 set5 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 4.5)))
bclear5 clear5 0 v = v(vdd) - v(set5)
bset6 set6 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 5.5)))
bclear6 clear6 0 v = v(vdd) - v(set6)
bset7 set7 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 6.5)))
bclear7 clear7 0 v = v(vdd) - v(set7)
bset8 set8 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 7.5)))
bclear8 clear8 0 v = v(vdd) - v(set8)
bset9 set9 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 8.5)))
bclear9 clear9 0 v = v(vdd) - v(set9)
bset10 set10 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 9.5)))
bclear10 clear10 0 v = v(vdd) - v(set10)
bset11 set11 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 10.5)))
bclear11 clear11 0 v = v(vdd) - v(set11)
bset12 set12 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 11.5)))
bclear12 clear12 0 v = v(vdd) - v(set12)
bset13 set13 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 12.5)))
bclear13 clear13 0 v = v(vdd) - v(set13)
bset14 set14 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 13.5)))
bclear14 clear14 0 v = v(vdd) - v(set14)
bset15 set15 0 v = v(vdd) * 0.5 * (1 + tanh(10 * (v(code) - 14.5)))
bclear15 clear15 0 v = v(vdd) - v(set15)

* the latch's output inverters drive the encoder
.subckt latch_output out in vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends latch_output

xdrive_q1 q1 clear1 vdd 0 latch_output
xdrive_qb1 qb1 set1 vdd 0 latch_output
xdrive_q2 q2 clear2 vdd 0 latch_output
xdrive_qb2 qb2 set2 vdd 0 latch_output
xdrive_q3 q3 clear3 vdd 0 latch_output
xdrive_qb3 qb3 set3 vdd 0 latch_output
xdrive_q4 q4 clear4 vdd 0 latch_output
xdrive_qb4 qb4 set4 vdd 0 latch_output
xdrive_q5 q5 clear5 vdd 0 latch_output
xdrive_qb5 qb5 set5 vdd 0 latch_output
xdrive_q6 q6 clear6 vdd 0 latch_output
xdrive_qb6 qb6 set6 vdd 0 latch_output
xdrive_q7 q7 clear7 vdd 0 latch_output
xdrive_qb7 qb7 set7 vdd 0 latch_output
xdrive_q8 q8 clear8 vdd 0 latch_output
xdrive_qb8 qb8 set8 vdd 0 latch_output
xdrive_q9 q9 clear9 vdd 0 latch_output
xdrive_qb9 qb9 set9 vdd 0 latch_output
xdrive_q10 q10 clear10 vdd 0 latch_output
xdrive_qb10 qb10 set10 vdd 0 latch_output
xdrive_q11 q11 clear11 vdd 0 latch_output
xdrive_qb11 qb11 set11 vdd 0 latch_output
xdrive_q12 q12 clear12 vdd 0 latch_output
xdrive_qb12 qb12 set12 vdd 0 latch_output
xdrive_q13 q13 clear13 vdd 0 latch_output
xdrive_qb13 qb13 set13 vdd 0 latch_output
xdrive_q14 q14 clear14 vdd 0 latch_output
xdrive_qb14 qb14 set14 vdd 0 latch_output
xdrive_q15 q15 clear15 vdd 0 latch_output
xdrive_qb15 qb15 set15 vdd 0 latch_output

xdut q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ b0 b1 b2 b3 vdd 0 tiq_encoder

* wire to the pin and a flip-flop's D input
cb0 b0 0 12f
cb1 b1 0 12f
cb2 b2 0 12f
cb3 b3 0 12f

.tran 10p 325n 0 100p

.control
save v(vdd) v(code) v(b0) v(b1) v(b2) v(b3)
run

* expected bits from the code
let supply = v(vdd)[0]
let rest = v(code)
let e3 = rest gt 7.5
let rest = rest - 8 * e3
let e2 = rest gt 3.5
let rest = rest - 4 * e2
let e1 = rest gt 1.5
let rest = rest - 2 * e1
let e0 = rest gt 0.5

* any output more than 10% of the supply from its level
let band = 0.1 * supply
let wrong = (abs(v(b0) - e0 * supply) gt band) + (abs(v(b1) - e1 * supply) gt band)
let wrong = wrong + (abs(v(b2) - e2 * supply) gt band) + (abs(v(b3) - e3 * supply) gt band)
let wrong = wrong gt 0.5

* time since the last code step wherever an output is wrong; a code that never settles gives the whole step
let period = 5n
let since = time - period * floor(time / period)
let settle = vecmax(wrong * since)
let settle_ns = settle * 1e9

* codes still wrong in the last 0.2 ns of their step
let tail = wrong * (since gt (period - 0.2n))
let tail_time = integ(tail)
let code_errors = nint(tail_time[length(tail_time) - 1] / 0.2n)

echo "settle_ns = $&settle_ns"
echo "code_errors = $&code_errors"
.endc
.end
