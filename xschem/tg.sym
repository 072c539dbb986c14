v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.84 wp=1.68"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 20 -40 20 -20 {}
L 4 20 20 20 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=en_b dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {a} -37.5 -12.5 0 0 0.15 0.15 {}
T {b} 27.5 -12.5 0 0 0.15 0.15 {}
T {en} 2.5 -35 0 0 0.15 0.15 {}
T {en_b} 2.5 25 0 0 0.15 0.15 {}
T {vdd} 22.5 -35 0 0 0.15 0.15 {}
T {vss} 22.5 25 0 0 0.15 0.15 {}
T {@symname} -17.5 -6 0 0 0.15 0.15 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp} -40 45 0 0 0.15 0.15 {}
