v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=in}
L 4 -100 -60 -80 -60 {}
T {ibias} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vbn dir=out}
L 4 80 -60 100 -60 {}
T {vbn} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=out}
L 4 80 -20 100 -20 {}
T {vbp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vcn dir=out}
L 4 80 20 100 20 {}
T {vcn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vcp dir=out}
L 4 80 60 100 60 {}
T {vcp} 75 54 0 1 0.2 0.2 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
L 4 -40 -120 -40 -100 {}
T {vdd} -48 -95 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vss dir=inout}
L 4 -60 100 -60 120 {}
T {vss} -57 80 0 0 0.15 0.15 {}
T {bias} -80 -145 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
