v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tiq_adc with its source, supply and control inputs. The include paths are relative to a netlist one folder below the project's root.} -460 -420 0 0 0.3 0.3 {}
N -420 -60 -400 -60 {lab=vin_src}
N -400 -60 -330 -60 {lab=vin_src}
N -270 -60 -200 -60 {lab=vin}
N -200 -60 -100 -60 {lab=vin}
N 0 -150 0 -120 {lab=vdd}
N 0 -240 0 -210 {lab=vdd_src}
N 0 -240 60 -240 {lab=vdd_src}
N 60 -240 120 -240 {lab=vdd_src}
N 0 120 0 150 {lab=vss}
N 0 150 0 170 {lab=vss}
N -140 -20 -100 -20 {lab=smp}
N -140 20 -100 20 {lab=stb}
N -140 60 -100 60 {lab=fast}
N 100 -60 140 -60 {lab=b3}
N 100 -20 140 -20 {lab=b2}
N 100 20 140 20 {lab=b1}
N 100 60 140 60 {lab=b0}
C {tiq_adc.sym} 0 0 0 0 {name=xadc}
C {vsource.sym} -420 -30 0 0 {name=Vin value="dc 0.6" savecurrent=false}
C {gnd.sym} -420 0 0 0 {name=l1 lab=GND}
C {res.sym} -300 -60 1 0 {name=Rsrc value=1k footprint=1206 device=resistor m=1}
C {capa.sym} -200 -30 0 0 {name=Cpin m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {gnd.sym} -200 0 0 0 {name=l2 lab=GND}
C {res.sym} 0 -180 0 0 {name=Rgrid value=5 footprint=1206 device=resistor m=1}
C {vsource.sym} 120 -210 0 0 {name=Vdd value="dc 1.2" savecurrent=false}
C {gnd.sym} 120 -180 0 0 {name=l3 lab=GND}
C {vsource.sym} 0 200 0 0 {name=Vss value="dc 0" savecurrent=false}
C {gnd.sym} 0 230 0 0 {name=l4 lab=GND}
C {lab_wire.sym} 0 150 3 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -20 0 0 {name=p1 sig_type=std_logic lab=smp}
C {lab_pin.sym} -140 20 0 0 {name=p2 sig_type=std_logic lab=stb}
C {lab_pin.sym} -140 60 0 0 {name=p3 sig_type=std_logic lab=fast}
C {lab_pin.sym} 140 -60 0 1 {name=p4 sig_type=std_logic lab=b3}
C {lab_pin.sym} 140 -20 0 1 {name=p5 sig_type=std_logic lab=b2}
C {lab_pin.sym} 140 20 0 1 {name=p6 sig_type=std_logic lab=b1}
C {lab_pin.sym} 140 60 0 1 {name=p7 sig_type=std_logic lab=b0}
C {vsource.sym} -420 230 0 0 {name=Vsmp value="pulse(1.2 0 1u 1n 1n 149n 10u)" savecurrent=false}
C {gnd.sym} -420 260 0 0 {name=l5 lab=GND}
C {lab_pin.sym} -420 200 0 0 {name=p8 sig_type=std_logic lab=smp}
C {vsource.sym} -300 230 0 0 {name=Vstb value="pulse(0 1.2 1.05u 1n 1n 49n 10u)" savecurrent=false}
C {gnd.sym} -300 260 0 0 {name=l6 lab=GND}
C {lab_pin.sym} -300 200 0 0 {name=p9 sig_type=std_logic lab=stb}
C {vsource.sym} -180 230 0 0 {name=Vfast value="dc 0" savecurrent=false}
C {gnd.sym} -180 260 0 0 {name=l7 lab=GND}
C {lab_pin.sym} -180 200 0 0 {name=p10 sig_type=std_logic lab=fast}
C {lab_wire.sym} -400 -60 0 0 {name=p11 sig_type=std_logic lab=vin_src}
C {lab_wire.sym} -200 -60 0 0 {name=p12 sig_type=std_logic lab=vin}
C {lab_wire.sym} 0 -150 3 0 {name=p13 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 60 -240 0 0 {name=p14 sig_type=std_logic lab=vdd_src}
C {code_shown.sym} 220 -380 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/tiq_clkbuf.sp
.include ../spice/tiq_sample.sp
.include ../spice/tiq_array.sp
.include ../spice/tiq_latch.sp
.include ../spice/tiq_encoder.sp
.include ../spice/tiq_adc.sp"}
