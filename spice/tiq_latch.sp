* strobed latch of one tiq channel
.subckt tiq_latch d db en en_b q qb vdd vss

* late write enable
* The stacks open 14 to 21 ns after en rises (12 ns at ss 1.32 V -40 C), after the channel's
* glitch at the rise has passed. The large input pMOS of the upper channels keeps its drain at
* vdd while the strobe is low, that charge lands on o1 at the rise, and with 0.25 LSB of
* overdrive t took up to 10 ns at ss to recover. At the fall they close 1 to 2.5 ns late, while
* the channel's keeper already holds t, so latch and channel keep the same answer.
xdelay_n en_1 en vss vss sg13_lv_nmos w=0.15u l=6u ng=1 $ slow pull-down sets the delay
xdelay_p en_1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdelay_c vdd en_1 vdd vdd sg13_lv_pmos w=4u l=3u ng=1 $ gate capacitor, no gate leakage while idle
xwrite_n en_w en_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwrite_p en_w en_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* write stacks
* The enable device is placed on the state node, so a floating d or db couples
* only into the inner node of its stack while en_w is low. en_b is not needed.
xenable_d state_b en_w write_d vss sg13_lv_nmos w=1u l=0.13u ng=1 $ overwrites the keeper at sf
xdata_d write_d d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ about 1 fF on d
xenable_db state en_w write_db vss sg13_lv_nmos w=1u l=0.13u ng=1
xdata_db write_db db vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* keeper
xkeep_n state state_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkeep_p state state_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ weak, so a stack always wins
xkeep_nb state_b state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkeep_pb state_b state vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* outputs
xout_n q state_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ encoder selects and data
xout_p q state_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xout_nb qb state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout_pb qb state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends tiq_latch
