v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -60 120 -60 120 60 -120 60 -120 -60 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inp dir=in}
L 4 -140 -20 -120 -20 {}
T {inp} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=inn dir=in}
L 4 -140 20 -120 20 {}
T {inn} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out dir=out}
L 4 120 -20 140 -20 {}
T {out} 115 -26 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
L 4 -100 60 -100 80 {}
T {vbn} -97 40 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vbp dir=in}
L 4 -60 60 -60 80 {}
T {vbp} -57 40 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vcn dir=in}
L 4 -20 60 -20 80 {}
T {vcn} -17 40 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=vcp dir=in}
L 4 20 60 20 80 {}
T {vcp} 23 40 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -80 -80 -60 {}
T {vdd} -88 -55 0 0 0.2 0.2 {}
B 5 57.5 77.5 62.5 82.5 {name=vss dir=inout}
L 4 60 60 60 80 {}
T {vss} 63 40 0 0 0.15 0.15 {}
T {ota} -120 -105 0 0 0.3 0.3 {}
T {@name} 125 -85 0 0 0.2 0.2 {}
