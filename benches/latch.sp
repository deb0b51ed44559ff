TIQ latch, written both ways and held for a conversion period against the other answer
.lib cornerMOSlv.lib mos_tt
.include ../spice/tiq_latch.sp

.param vdd=1.2

vdd vdd 0 {vdd}

* en_w pulses 10 us apart write 1, 0 and 1, after a first one that only stores 0 over the
* operating point. d and db swap 200 ns after each write, so the latch holds against the other answer.
ven en 0 PWL(0 0 100n 0 101n {vdd} 131n {vdd} 132n 0
+ 1u 0 1.001u {vdd} 1.031u {vdd} 1.032u 0
+ 11u 0 11.001u {vdd} 11.031u {vdd} 11.032u 0
+ 21u 0 21.001u {vdd} 21.031u {vdd} 21.032u 0)
vd d 0 PWL(0 0 0.5u 0 0.501u {vdd} 1.2u {vdd} 1.201u 0 11.2u 0 11.201u {vdd})
vdb db 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 1.2u 0 1.201u {vdd} 11.2u {vdd} 11.201u 0)

xdut d db en q qb vdd 0 tiq_latch

* encoder gates and wire
cq q 0 5f
cqb qb 0 5f

.tran 0.1n 21.2u 0 20n

.control
save v(vdd) v(en) v(q) v(qb)
run

* after each write and at the end of each hold
let errors = 0
meas tran supply find v(vdd) at=1n
foreach when 1.1u 10.95u 21.1u
  meas tran true find v(q) at=$when
  meas tran complement find v(qb) at=$when
  let wrong = 0
  if true < 0.9 * supply
    let wrong = 1
  end
  if complement > 0.1 * supply
    let wrong = 1
  end
  let errors = errors + wrong
end
foreach when 0.2u 11.1u 20.95u
  meas tran true find v(q) at=$when
  meas tran complement find v(qb) at=$when
  let wrong = 0
  if true > 0.1 * supply
    let wrong = 1
  end
  if complement < 0.9 * supply
    let wrong = 1
  end
  let errors = errors + wrong
end

* en rising to the later output crossing half the supply, worst of the three writes; a crossing
* that is not found leaves its time at -1, since a failed measure keeps the old value
let half = supply / 2
let write_ns = 0
let missing = 0
foreach when 1u 11u 21u
  let enable = -1
  let q_cross = -1
  let qb_cross = -1
  meas tran enable when v(en)=$&half rise=1 from=$when
  meas tran q_cross when v(q)=$&half cross=1 from=$when
  meas tran qb_cross when v(qb)=$&half cross=1 from=$when
  if enable < 0 or q_cross < 0 or qb_cross < 0
    let missing = missing + 1
  end
  let later = q_cross
  if qb_cross > later
    let later = qb_cross
  end
  let delay = 1e9 * (later - enable)
  if delay > write_ns
    let write_ns = delay
  end
end

print errors
if missing = 0
  print write_ns
end
.endc
.end
