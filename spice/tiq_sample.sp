* sample switch and hold capacitor of the tiq converter
.subckt tiq_sample vin vh smp_t smp_c vdd vss

* switch
* The pair is near its weakest at 0.55 V, where both devices sit close to
* threshold at ss and cold. There it is about 10 kohm, which settles a 0.4 V
* step to 1 mV within 0.8 us.
xswitch_n vin smp_t vh vss sg13_lv_nmos w=8u l=0.13u ng=2
xswitch_p vin smp_c vh vdd sg13_lv_pmos w=16u l=0.13u ng=4

* half-size dummies on vh
xdummy_n vh smp_c vh vss sg13_lv_nmos w=4u l=0.13u ng=1
xdummy_p vh smp_t vh vdd sg13_lv_pmos w=8u l=0.13u ng=2

* hold capacitor, 20 pF
* The array's kick on vh, about 34 fC at typical, is 0.07 LSB here. 16 pF left 0.101 LSB at
* sf 1.08 V -40 C. Each plate is 4 pF, 51.64 um square at 1.5 fF/um2. Change the count, not the
* plate, to resize it.
xhold_1 vh vss cap_cmim w=51.64u l=51.64u
xhold_2 vh vss cap_cmim w=51.64u l=51.64u
xhold_3 vh vss cap_cmim w=51.64u l=51.64u
xhold_4 vh vss cap_cmim w=51.64u l=51.64u
xhold_5 vh vss cap_cmim w=51.64u l=51.64u

.ends tiq_sample
