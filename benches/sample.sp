TIQ sample switch, track settling onto the hold capacitor
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/tiq_sample.sp

.param vdd=1.2
vdd vdd 0 {vdd}

* vin steps as each track starts: full span twice at 100 kS/s (9.85 us) and twice at 1 MS/s (0.85 us),
* then at 1 MS/s onto 0.55 V from either end, where both devices of the gate are weakest
vin vin 0 PWL(0 0.3 0.15u 0.3 0.151u 0.95 10.15u 0.95 10.151u 0.3 20.15u 0.3 20.151u 0.95 21.15u 0.95 21.151u 0.3
+ 22.15u 0.3 22.151u 0.55 23.15u 0.55 23.151u 0.95 24.15u 0.95 24.151u 0.55)
rsrc vin pin 1k
cpin pin 0 1p

* track while smp_t is high, fast raised in the hold before the third track
vsmp_t smp_t 0 PWL(0 {vdd} 0.1u {vdd} 0.101u 0 0.15u 0 0.151u {vdd} 10u {vdd} 10.001u 0 10.15u 0 10.151u {vdd}
+ 20u {vdd} 20.001u 0 20.15u 0 20.151u {vdd} 21u {vdd} 21.001u 0 21.15u 0 21.151u {vdd} 22u {vdd} 22.001u 0
+ 22.15u 0 22.151u {vdd} 23u {vdd} 23.001u 0 23.15u 0 23.151u {vdd} 24u {vdd} 24.001u 0 24.15u 0 24.151u {vdd}
+ 25u {vdd} 25.001u 0)
vsmp_c smp_c 0 PWL(0 0 0.1u 0 0.101u {vdd} 0.15u {vdd} 0.151u 0 10u 0 10.001u {vdd} 10.15u {vdd} 10.151u 0
+ 20u 0 20.001u {vdd} 20.15u {vdd} 20.151u 0 21u 0 21.001u {vdd} 21.15u {vdd} 21.151u 0 22u 0 22.001u {vdd}
+ 22.15u {vdd} 22.151u 0 23u 0 23.001u {vdd} 23.15u {vdd} 23.151u 0 24u 0 24.001u {vdd} 24.15u {vdd} 24.151u 0
+ 25u 0 25.001u {vdd})
vfast fast 0 PWL(0 0 20.05u 0 20.051u {vdd})

xdut pin vh smp_t smp_c fast vdd 0 tiq_sample
* the array's own load on its bus
carray vh 0 1.5p

* a second copy held open, its vh driven, for the capacitance that the array sees in hold
xheld vin_held vh_held 0 vdd 0 vdd 0 tiq_sample
vin_held vin_held 0 0.6
vprobe vh_held 0 dc 0.6 ac 1

.tran 1n 25.05u 0 20n

.control
save v(vin) v(vh) vprobe#branch
run
let gap_v = v(vh) - v(vin)

* ends of every track
let worst = 0
foreach when 10u 20u 21u 22u 23u 25u
  meas tran gap find gap_v at=$when
  if abs(gap) > worst
    let worst = abs(gap)
  end
end
let track_error_mv = 1e3 * worst
print track_error_mv

ac lin 1 1meg 1meg
let hold_pf = 1e12 * abs(imag(vprobe#branch)) / (2 * pi * 1e6)
print hold_pf
.endc
.end
