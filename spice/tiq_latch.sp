* strobed latch of one tiq channel
.subckt tiq_latch d db en q qb vdd vss

* write stacks, enable device on the state node
xenable_d state_b en write_d vss sg13_lv_nmos w=1u l=0.13u ng=1 $ overwrites the keeper at sf
xdata_d write_d d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ about 1 fF on d
xenable_db state en write_db vss sg13_lv_nmos w=1u l=0.13u ng=1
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
