* sample switch and hold capacitor of the tiq converter
.subckt tiq_sample vin vh smp_t smp_c fast vdd vss

* switch
* Both devices are weakest near 0.55 V at ss and cold. Through 1 kohm the pair alone leaves 0.17 LSB
* after the 0.85 us track of 1 MS/s at ss, and 1e-4 LSB after 9.85 us.
xswitch_n vin smp_t vh vss sg13_lv_nmos w=8u l=0.13u ng=2
xswitch_p vin smp_c vh vdd sg13_lv_pmos w=16u l=0.13u ng=4

* half-size dummies on vh
xdummy_n vh smp_c vh vss sg13_lv_nmos w=4u l=0.13u ng=1
xdummy_p vh smp_t vh vdd sg13_lv_pmos w=8u l=0.13u ng=2

* wide switch enables, fast high only
* With fast low, wide_t and wide_c sit at 0 and vdd, so the wide switch never moves at 100 kS/s.
* The stacks that close it as tracking starts are off then, and minimum size to keep its leakage low.
xfast_b_n fast_b fast vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xfast_b_p fast_b fast vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwide_t_n1 wide_t smp_c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 24 um of gates, the drive per gate width of smp_t
xwide_t_n2 wide_t fast_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds wide_t low only
xwide_t_p1 wide_t smp_c wide_t_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwide_t_p2 wide_t_s fast_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwide_c_p1 wide_c smp_t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ 30 um of gates, the drive per gate width of smp_c
xwide_c_p2 wide_c fast vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds wide_c high only
xwide_c_n1 wide_c smp_t wide_c_s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xwide_c_n2 wide_c_s fast vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wide switch for 1 MS/s, beside the pair
* Together they leave 0.0023 LSB through 1 kohm at ss 1.08 V -40 C.
xwide_n vin wide_t vh vss sg13_lv_nmos w=12u l=0.13u ng=3
xwide_p vin wide_c vh vdd sg13_lv_pmos w=24u l=0.13u ng=6

* half-size dummies of the wide switch
xwide_dummy_n vh wide_c vh vss sg13_lv_nmos w=6u l=0.13u ng=2
xwide_dummy_p vh wide_t vh vdd sg13_lv_pmos w=12u l=0.13u ng=3

* hold capacitor, 20 pF
* Sized for the array's kick on vh (about 34 fC at typical, 0.07 LSB here). Each plate is 4 pF at
* 1.5 fF/um2, drawn 132.4 by 20.14 um so that the bank of five spans the array's 136 um.
xhold_1 vh vss cap_cmim w=132.4u l=20.14u
xhold_2 vh vss cap_cmim w=132.4u l=20.14u
xhold_3 vh vss cap_cmim w=132.4u l=20.14u
xhold_4 vh vss cap_cmim w=132.4u l=20.14u
xhold_5 vh vss cap_cmim w=132.4u l=20.14u

.ends tiq_sample
