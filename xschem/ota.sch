v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: single-ended folded-cascode OTA, one cell for OTA1 and OTA2} -400 -1000 0 0 0.5 0.5 {}
T {nfet_01v8_lvt input pair (inp non-inverting, inn inverting), PMOS folding sources on vbp, PMOS cascodes on vcp,
NMOS low-voltage cascode mirror on vcn giving the single-ended out, tail on vbn. Bias from cell bias (10 uA reference).
tt: 210 uA from vdd, DC gain 80 dB; figures in the design notes, "OTA and bias". Nets: t tail, f1 f2 folding nodes,
n1 mirror input, m1 m2 mirror drains.} -400 -940 0 0 0.3 0.3 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -675 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -650 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -625 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -575 0 0 {name=p6 lab=vcn}
C {ipin.sym} -400 -550 0 0 {name=p7 lab=vcp}
C {iopin.sym} -400 -525 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -420 0 0 {name=M1
L=1
W=240
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 -420 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -390 0 1 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 -420 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair, lvt: inputs at agnd keep the tail at 0.23 V at ss_cold;
W*L = 240 um2 for offset (5.46 mV um / sqrt(WL) = 0.35 mV each);
weak inversion, gm/Id 21: gm 1.6 mS at 75 uA} 110 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=M2
L=1
W=240
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 1 {name=l5 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 -220 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -190 0 1 {name=l7 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair (inverting input), as M1} 110 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M0
L=1
W=150
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=t}
C {lab_pin.sym} -20 -20 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail 150 uA = 15 x bias MN6 (same L, 15 x W): OTA1 in E
settles with 40 ns at ss_hot, a tenth of its window;
Vds 0.23 V at ss_cold (>= 0.15 V), 0.36 V at tt} 110 -45 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -620 0 0 {name=M3
L=1
W=420
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -590 0 1 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 680 -620 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -650 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -620 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {folding source 105 uA = 10.5 x bias MP1/MP6 (same L and current density):
the tail's 150 uA leaves 27 uA in each cascode branch; Vds 0.13-0.19 V from vcp;
W no wider than the current needs: its drain is the folding node (pole, phase margin)} 810 -645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -620 0 0 {name=M4
L=1
W=420
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -590 0 1 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1380 -620 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -650 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -620 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {folding source, as M3} 1510 -645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -420 0 0 {name=M5
L=1
W=210
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -390 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 -420 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 720 -450 0 1 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} 720 -420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS cascode, 27 uA, weak inversion (W/L 210) so that it saturates
at ~4 kT/q: out reaches vdd - 0.36 V with the gain held;
L = 1 um for gm*ro ~ 400; source is the folding node} 810 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -420 0 0 {name=M6
L=1
W=210
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -390 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -420 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -450 0 1 {name=l27 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1420 -420 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS cascode, as M5; drives out} 1510 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=M7
L=1
W=90
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -250 0 1 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 -220 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 720 -190 0 1 {name=l31 sig_type=std_logic lab=m1}
C {lab_pin.sym} 720 -220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {NMOS cascode, 27 uA, W/L 90 (weak inversion); gate vcn puts
its source, the mirror's drain, at 0.17-0.23 V} 810 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=M8
L=1
W=90
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -250 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -220 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1420 -190 0 1 {name=l35 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1420 -220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NMOS cascode, as M7; drives out} 1510 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=M9
L=0.7
W=60
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -50 0 1 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 680 -20 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 10 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -20 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NMOS mirror, low-voltage cascode (gate from n1);
W*L 42 um2: 3.36 mV um / sqrt(WL) x gm9/gm1 (0.33) ~ 0.17 mV at the input;
L = 0.7 um keeps its gate capacitance (mirror pole) small} 810 -45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=M10
L=0.7
W=60
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -50 0 1 {name=l41 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 -20 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 10 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -20 0 1 {name=l44 sig_type=std_logic lab=vss}
T {NMOS mirror, as M9} 1510 -45 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -220 0 0 {name=CC model=cap_mim_m3_1 W=25.6 L=25.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -250 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 -190 0 1 {name=l46 sig_type=std_logic lab=vss}
T {1.33 pF MIM, out to vss, grown with the current: OTA2 between its
transfers (slots 0, 8: only B on vg2, nearly a follower) keeps 37 deg at ff_hot;
adds 18% to the heaviest load (OTA1 in E: A, the hold, the next stage)} 2210 -245 0 0 0.25 0.25 {}
T {estimated wire loads, to vss (removed when the cell is drawn)} 0 180 0 0 0.25 0.25 {}
C {capa.sym} 0 250 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 0 220 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 280 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 160 250 0 0 {name=Cw2 m=1 value=15f}
C {lab_pin.sym} 160 220 0 1 {name=l49 sig_type=std_logic lab=f1}
C {lab_pin.sym} 160 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 320 250 0 0 {name=Cw3 m=1 value=15f}
C {lab_pin.sym} 320 220 0 1 {name=l51 sig_type=std_logic lab=f2}
C {lab_pin.sym} 320 280 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 480 250 0 0 {name=Cw4 m=1 value=15f}
C {lab_pin.sym} 480 220 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 640 250 0 0 {name=Cw5 m=1 value=15f}
C {lab_pin.sym} 640 220 0 1 {name=l55 sig_type=std_logic lab=t}
C {lab_pin.sym} 640 280 0 1 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 800 250 0 0 {name=Cw6 m=1 value=8f}
C {lab_pin.sym} 800 220 0 1 {name=l57 sig_type=std_logic lab=m1}
C {lab_pin.sym} 800 280 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 960 250 0 0 {name=Cw7 m=1 value=8f}
C {lab_pin.sym} 960 220 0 1 {name=l59 sig_type=std_logic lab=m2}
C {lab_pin.sym} 960 280 0 1 {name=l60 sig_type=std_logic lab=vss}
