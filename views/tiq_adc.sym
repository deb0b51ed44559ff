v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=smp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=stb dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=fast dir=in}
B 5 97.5 57.5 102.5 62.5 {name=b0 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=b1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=b2 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=b3 dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 5 -140 0 0 0.2 0.2 {}
T {4-bit flash ADC} 0 10 0 0 0.2 0.2 {hcenter=true}
T {vin} -75 -67 0 0 0.2 0.2 {}
T {smp} -75 -27 0 0 0.2 0.2 {}
T {stb} -75 13 0 0 0.2 0.2 {}
T {fast} -75 53 0 0 0.2 0.2 {}
T {b3} 75 -67 0 1 0.2 0.2 {}
T {b2} 75 -27 0 1 0.2 0.2 {}
T {b1} 75 13 0 1 0.2 0.2 {}
T {b0} 75 53 0 1 0.2 0.2 {}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 81 0 0 0.2 0.2 {hcenter=true}
