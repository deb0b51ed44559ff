* clock buffers of the tiq converter
.subckt tiq_clkbuf smp stb smp_t smp_c en en_b en_w vdd vss

* sample switch, true phase
xsmp_in_n smp_b smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the kit buffer
xsmp_in_p smp_b smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsmp_t_n smp_t smp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 20 fF of switch gates
xsmp_t_p smp_t smp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* sample switch, complement phase
* One weaker stage, so its edge lands with the two-stage true phase.
xsmp_c_n smp_c smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsmp_c_p smp_c smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* strobe, true phase for footers and latch enables
xen_1_n en_1 stb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fan-out of six
xen_1_p en_1 stb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_n en en_1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ about 0.1 pF of footer and keeper gates and the rails
xen_p en en_1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* strobe, complement phase for headers
xen_b_1_n en_b_1 stb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_b_1_p en_b_1 stb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_b_2_n en_b_2 en_b_1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ taper of three
xen_b_2_p en_b_2 en_b_1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xen_b_n en_b en_b_2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ about 0.15 pF, the same drive as en
xen_b_p en_b en_b_2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* late write enable for the latches
* en_w rises 11 to 22 ns after en, once the channels' glitch at the rise has passed, and falls 1 to
* 3 ns after en, while the channels' keepers already hold t. One delay serves all fifteen latches.
xdelay_n en_d en vss vss sg13_lv_nmos w=0.15u l=6u ng=1 $ slow pull-down sets the delay
xdelay_p en_d en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdelay_c vdd en_d vdd vdd sg13_lv_pmos w=4u l=3u ng=1 $ gate capacitor, no gate leakage while idle
xen_w_1_n en_w_1 en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, on the slow edge
xen_w_1_p en_w_1 en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xen_w_2_n en_w_2 en_w_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_w_2_p en_w_2 en_w_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xen_w_n en_w en_w_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ thirty 1 um write gates
xen_w_p en_w en_w_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

.ends tiq_clkbuf
