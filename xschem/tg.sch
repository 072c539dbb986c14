v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg: transmission gate of the branch switches (lvt pair)} -120 -240 0 0 0.4 0.4 {}
T {Sizing rule (equal RC): for a capacitor of N units
wn = 0.8 um * N, wp = 2 * wn. At ss_cold (ss, 1.62 V, -40 C) the worst
on-resistance over agnd +-0.3 V is 12.6 kOhm*um / wn (benches/tg_ron.sp),
so R_on * N * 61.6 fF = 0.97 ns a switch, 1.94 ns for the two in series.
Minimum wn, wp: 0.84 um (two fingers of the kit's 0.42 um minimum).} -120 -200 0 0 0.25 0.25 {}
T {nfet_01v8_lvt: standard devices are starved near agnd at ss_cold
(1 MOhm*um, R8 sweep); L = 0.15 um, the minimum.
nf = 2: node a is the shared middle drain, with half
the junction of node b; the floating plate goes on a.} -120 120 0 0 0.2 0.2 {}
T {pfet_01v8_lvt: L = 0.35 um is the kit's minimum
for this device. wp = 2 wn balances the worst
on-resistance at ss_cold (n and p cross at
agnd + 0.05 V); nf = 2 as for the nfet.} 240 120 0 0 0.2 0.2 {}
N -60 -60 20 -60 {lab=a}
N 20 -60 20 -30 {lab=a}
N 20 -60 220 -60 {lab=a}
N 220 -60 220 -30 {lab=a}
N -60 60 20 60 {lab=b}
N 20 30 20 60 {lab=b}
N 20 60 220 60 {lab=b}
N 220 30 220 60 {lab=b}
N -60 0 -20 0 {lab=en}
N 140 0 180 0 {lab=en_b}
N 20 0 60 0 {lab=vss}
N 220 0 260 0 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W='wn'
nf=2
mult=1
ad="'wn/2*0.29'"
pd="'wn+0.58'"
as="'wn*0.29'"
ps="'2*wn+1.16'"
nrd="'0.29/wn'"
nrs="'0.29/wn'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 2 1 {name=M2
L=0.35
W='wp'
nf=2
mult=1
ad="'wp/2*0.29'"
pd="'wp+0.58'"
as="'wp*0.29'"
ps="'2*wp+1.16'"
nrd="'0.29/wp'"
nrs="'0.29/wp'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} -60 -60 0 1 {name=p1 lab=a}
C {devices/iopin.sym} -60 60 0 1 {name=p2 lab=b}
C {devices/ipin.sym} -60 0 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 140 0 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} 260 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 0 0 0 {name=p6 lab=vss}
