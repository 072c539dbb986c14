v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname drv=@drv"
template="name=x1 drv=1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=en dir=out}
B 5 57.5 7.5 62.5 12.5 {name=en_b dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {in} -35 -6 0 0 0.15 0.15 {}
T {en} 20 -16 0 0 0.15 0.15 {}
T {en_b} 14 4 0 0 0.15 0.15 {}
T {vdd} 4 -45 0 0 0.15 0.15 {}
T {vss} 4 35 0 0 0.15 0.15 {}
T {@symname} -20 -25 0 0 0.15 0.15 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
T {drv=@drv} -40 55 0 0 0.15 0.15 {}
