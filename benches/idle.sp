TIQ converter, supply current with the strobe low
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/tiq_clkbuf.sp
.include ../spice/tiq_sample.sp
.include ../spice/tiq_array.sp
.include ../spice/tiq_latch.sp
.include ../spice/tiq_encoder.sp
.include ../spice/tiq_adc.sp

.param vdd=1.2

* the converter alone on vdd, kit cells on their own rail
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* three input levels with fast low and one with fast high, 80 us each: conversions, 30 us tracking,
* 30 us holding. The first level takes two conversions after the operating point, the others one.
vin vsrc 0 PWL(0 {0.1*vdd} 79.99u {0.1*vdd} 80u {0.5*vdd} 159.99u {0.5*vdd} 160u {0.9*vdd} 239.99u {0.9*vdd}
+ 240u {0.5*vdd} 320u {0.5*vdd})
rsrc vsrc vin 1k
cpin vin 0 1p

vsmp smp_in 0 PWL(0 {vdd}
+ 5u {vdd} 5.001u 0 5.15u 0 5.151u {vdd} 15u {vdd} 15.001u 0 15.15u 0 15.151u {vdd} 50u {vdd} 50.001u 0
+ 80u 0 80.001u {vdd}
+ 85u {vdd} 85.001u 0 85.15u 0 85.151u {vdd} 130u {vdd} 130.001u 0
+ 160u 0 160.001u {vdd}
+ 165u {vdd} 165.001u 0 165.15u 0 165.151u {vdd} 210u {vdd} 210.001u 0
+ 240u 0 240.001u {vdd}
+ 245u {vdd} 245.001u 0 245.15u 0 245.151u {vdd} 290u {vdd} 290.001u 0
+ 320u 0)
vstb stb_in 0 PWL(0 0
+ 5.05u 0 5.051u {vdd} 5.1u {vdd} 5.101u 0 15.05u 0 15.051u {vdd} 15.1u {vdd} 15.101u 0
+ 85.05u 0 85.051u {vdd} 85.1u {vdd} 85.101u 0
+ 165.05u 0 165.051u {vdd} 165.1u {vdd} 165.101u 0
+ 245.05u 0 245.051u {vdd} 245.1u {vdd} 245.101u 0
+ 320u 0)
vfast fast_in 0 PWL(0 0 240u 0 240.001u {vdd})
* the flip-flops capture after each conversion and hold through the windows
vclk clk_in 0 PWL(0 0 5.15u 0 5.151u {vdd} 10.15u {vdd} 10.151u 0 15.15u 0 15.151u {vdd} 20.15u {vdd} 20.151u 0
+ 85.15u 0 85.151u {vdd} 90.15u {vdd} 90.151u 0 165.15u 0 165.151u {vdd} 170.15u {vdd} 170.151u 0
+ 245.15u 0 245.151u {vdd} 250.15u {vdd} 250.151u 0 320u 0)
xbuf_smp smp smp_in vdd_bench 0 sg13g2_buf_1
xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1
xbuf_clk clk clk_in vdd_bench 0 sg13g2_buf_1
xbuf_fast fast fast_in vdd_bench 0 sg13g2_buf_1

xdut vin smp stb fast b0 b1 b2 b3 vdd 0 tiq_adc
xflop0 q0 clk b0 vdd_bench vdd_bench 0 sg13g2_dfrbpq_1
xflop1 q1 clk b1 vdd_bench vdd_bench 0 sg13g2_dfrbpq_1
xflop2 q2 clk b2 vdd_bench vdd_bench 0 sg13g2_dfrbpq_1
xflop3 q3 clk b3 vdd_bench vdd_bench 0 sg13g2_dfrbpq_1

* the first setting of the idle bench's retry list, for a run by hand
.option reltol=5e-5 method=gear
.tran 1n 320u 0 1u

* the last 25 us of each 30 us window, after the edges have settled
.control
save vdd#branch v(vdd) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7)
+ v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15)
run

* a failed operating point leaves the latches at mid-supply, so each must sit on a rail
* after the conversions of every level
let unsettled_latches = 0
foreach when 49u 129u 209u 289u
  meas tran supply find v(vdd) at=$when
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran stored find v(xdut.q$k) at=$when
    if stored > 0.1 * supply
      if stored < 0.9 * supply
        let unsettled_latches = unsettled_latches + 1
      end
    end
  end
end
meas tran low_track avg vdd#branch from=25u to=50u
meas tran low_hold avg vdd#branch from=55u to=80u
meas tran mid_track avg vdd#branch from=105u to=130u
meas tran mid_hold avg vdd#branch from=135u to=160u
meas tran high_track avg vdd#branch from=185u to=210u
meas tran high_hold avg vdd#branch from=215u to=240u
meas tran fast_track avg vdd#branch from=265u to=290u
meas tran fast_hold avg vdd#branch from=295u to=320u
let i_low_track_ua = -1e6 * low_track
let i_low_hold_ua = -1e6 * low_hold
let i_mid_track_ua = -1e6 * mid_track
let i_mid_hold_ua = -1e6 * mid_hold
let i_high_track_ua = -1e6 * high_track
let i_high_hold_ua = -1e6 * high_hold
let i_fast_track_ua = -1e6 * fast_track
let i_fast_hold_ua = -1e6 * fast_hold
let i_idle_ua = i_low_track_ua
if i_low_hold_ua > i_idle_ua
  let i_idle_ua = i_low_hold_ua
end
if i_mid_track_ua > i_idle_ua
  let i_idle_ua = i_mid_track_ua
end
if i_mid_hold_ua > i_idle_ua
  let i_idle_ua = i_mid_hold_ua
end
if i_high_track_ua > i_idle_ua
  let i_idle_ua = i_high_track_ua
end
if i_high_hold_ua > i_idle_ua
  let i_idle_ua = i_high_hold_ua
end
if i_fast_track_ua > i_idle_ua
  let i_idle_ua = i_fast_track_ua
end
if i_fast_hold_ua > i_idle_ua
  let i_idle_ua = i_fast_hold_ua
end
print i_low_track_ua i_low_hold_ua i_mid_track_ua i_mid_hold_ua i_high_track_ua i_high_hold_ua
print i_fast_track_ua i_fast_hold_ua
print i_idle_ua
print unsettled_latches
.endc
.end
