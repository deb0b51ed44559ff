TIQ clock buffer, strobe and write enable edges into the converter's loads
.lib cornerMOSlv.lib mos_tt
.include ../spice/tiq_clkbuf.sp

.param vdd=1.2

vdd vdd 0 {vdd}

* a hold and a strobe of the 20 MHz sequence, twice, 1 us apart as at 1 MS/s, judged the second time
vsmp smp 0 PWL(0 {vdd} 50n {vdd} 51n 0 151n 0 152n {vdd}
+ 1.05u {vdd} 1.051u 0 1.151u 0 1.152u {vdd})
vstb stb 0 PWL(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0
+ 1.1u 0 1.101u {vdd} 1.15u {vdd} 1.151u 0)

xdut smp stb smp_t smp_c en en_b en_w vdd 0 tiq_clkbuf

* loads: the array's footers, headers and rails, fifteen latches with the row's wire, the switches
cen en 0 100f
cen_b en_b 0 150f
cen_w en_w 0 55f
csmp_t smp_t 0 30f
csmp_c smp_c 0 30f

.tran 0.02n 1.3u 0 2n

.control
save v(vdd) v(stb) v(en) v(en_b) v(en_w) v(smp) v(smp_t) v(smp_c)
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* strobe rise
meas tran t_stb_rise when v(stb)=half rise=2
meas tran t_en_rise when v(en)=half rise=2
meas tran t_en_b_fall when v(en_b)=half fall=2
meas tran t_en_w_rise when v(en_w)=half rise=2

* strobe fall
meas tran t_stb_fall when v(stb)=half fall=2
meas tran t_en_fall when v(en)=half fall=2
meas tran t_en_b_rise when v(en_b)=half rise=2
meas tran t_en_w_fall when v(en_w)=half fall=2

* hold
meas tran t_smp_fall when v(smp)=half fall=2
meas tran t_smp_t_fall when v(smp_t)=half fall=2
meas tran t_smp_c_rise when v(smp_c)=half rise=2

let en_w_rise_ns = (t_en_w_rise - t_en_rise) * 1e9
let en_w_fall_ns = (t_en_w_fall - t_en_fall) * 1e9
let en_delay_ns = (t_en_rise - t_stb_rise) * 1e9
let skew_rise_ns = (t_en_b_fall - t_en_rise) * 1e9
let skew_fall_ns = (t_en_b_rise - t_en_fall) * 1e9
let smp_skew_ns = (t_smp_c_rise - t_smp_t_fall) * 1e9
let smp_delay_ns = (t_smp_t_fall - t_smp_fall) * 1e9
echo "en_w_rise_ns = $&en_w_rise_ns"
echo "en_w_fall_ns = $&en_w_fall_ns"
echo "en_delay_ns = $&en_delay_ns"
echo "skew_rise_ns = $&skew_rise_ns"
echo "skew_fall_ns = $&skew_fall_ns"
echo "smp_delay_ns = $&smp_delay_ns"
echo "smp_skew_ns = $&smp_skew_ns"
.endc

.end
