v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascode current mirrors from a 10 uA reference into ibias, for the two OTAs} -400 -1500 0 0 0.5 0.5 {}
T {ibias sinks the bench's 10 uA (from vdd into the pin). Every branch follows from it without a loop,
so there is one operating point and no start-up circuit: ibias -> sinks -> vbp, vcp -> vcn, vbn.
Branches 10 + 10 + 5 + 5 + 10 = 40 uA. vbn, vbp, vcn, vcp drive gates only.} -400 -1440 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -1175 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 -1150 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -1125 0 0 {name=p4 lab=vcn}
C {opin.sym} -400 -1100 0 0 {name=p5 lab=vcp}
C {iopin.sym} -400 -1075 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -1050 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MRT
L=0.5
W=10
nf=1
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
C {lab_pin.sym} 20 -450 0 1 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -420 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -390 0 1 {name=l63 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 -420 0 1 {name=l64 sig_type=std_logic lab=vss}
T {reference: 10 uA from ibias into a self-cascode NMOS diode
(MRT saturated, MRB below it near 0.09 V); no loop, no start-up needed} 110 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MRB
L=1
W=4
nf=1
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
C {lab_pin.sym} 20 -250 0 1 {name=l65 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 -220 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -190 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -220 0 1 {name=l68 sig_type=std_logic lab=vss}
T {reference bottom: long, narrow, works at Vds ~ 0.09 V} 110 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=MS1T
L=0.5
W=10
nf=1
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
C {lab_pin.sym} 720 -450 0 1 {name=l69 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -420 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 -390 0 1 {name=l71 sig_type=std_logic lab=xs1}
C {lab_pin.sym} 720 -420 0 1 {name=l72 sig_type=std_logic lab=vss}
T {sink 10 uA for vbp: copy of MRT/MRB (same gates, same sizes)} 810 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=MS1B
L=1
W=4
nf=1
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
C {lab_pin.sym} 720 -250 0 1 {name=l73 sig_type=std_logic lab=xs1}
C {lab_pin.sym} 680 -220 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 -190 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -220 0 1 {name=l76 sig_type=std_logic lab=vss}
T {} 810 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MS2T
L=0.5
W=5
nf=1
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
C {lab_pin.sym} 1420 -450 0 1 {name=l77 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1380 -420 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 -390 0 1 {name=l79 sig_type=std_logic lab=xs2}
C {lab_pin.sym} 1420 -420 0 1 {name=l80 sig_type=std_logic lab=vss}
T {sink 5 uA for vcp: half of MRT/MRB} 1510 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=MS2B
L=1
W=2
nf=1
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
C {lab_pin.sym} 1420 -250 0 1 {name=l81 sig_type=std_logic lab=xs2}
C {lab_pin.sym} 1380 -220 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 -190 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -220 0 1 {name=l84 sig_type=std_logic lab=vss}
T {} 1510 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1020 0 0 {name=MP1
L=1
W=40
nf=2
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
C {lab_pin.sym} 720 -990 0 1 {name=l85 sig_type=std_logic lab=p1}
C {lab_pin.sym} 680 -1020 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -1050 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -1020 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {vbp: replica of the folding source at 10 uA (W/7, same L),
low-voltage cascoded by MP1C so its Vds equals the OTA's} 810 -1045 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -820 0 0 {name=MP1C
L=1
W=70
nf=4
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
C {lab_pin.sym} 720 -790 0 1 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -820 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 720 -850 0 1 {name=l91 sig_type=std_logic lab=p1}
C {lab_pin.sym} 720 -820 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {replica of the PMOS cascode at 10 uA (W/2, same L)} 810 -845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1020 0 0 {name=MPT
L=1
W=3
nf=1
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
C {lab_pin.sym} 1420 -990 0 1 {name=l93 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1380 -1020 0 0 {name=l94 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -1050 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -1020 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {vcp: PMOS self-cascode, 5 uA; MPT (W/L 3) works at Vds 0.13-0.19 V:
that Vds is the folding sources' Vds (PTAT, as their saturation limit)} 1510 -1045 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -820 0 0 {name=MPB
L=1
W=35
nf=4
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
C {lab_pin.sym} 1420 -790 0 1 {name=l97 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1380 -820 0 0 {name=l98 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -850 0 1 {name=l99 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 -820 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {replica of the PMOS cascode at 5 uA (W/4, same L): vcp = vdd - Vds(MPT) - Vsg} 1510 -845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1020 0 0 {name=MP7
L=1
W=20
nf=2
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
C {lab_pin.sym} 2120 -990 0 1 {name=l101 sig_type=std_logic lab=p7}
C {lab_pin.sym} 2080 -1020 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -1050 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -1020 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {5 uA source for vcn (W/14 of the folding source), cascoded by MP7C} 2210 -1045 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -820 0 0 {name=MP7C
L=1
W=35
nf=4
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
C {lab_pin.sym} 2120 -790 0 1 {name=l105 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2080 -820 0 0 {name=l106 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 -850 0 1 {name=l107 sig_type=std_logic lab=p7}
C {lab_pin.sym} 2120 -820 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {} 2210 -845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -420 0 0 {name=MNT
L=1
W=15
nf=1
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
C {lab_pin.sym} 2120 -450 0 1 {name=l109 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2080 -420 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 -390 0 1 {name=l111 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2120 -420 0 1 {name=l112 sig_type=std_logic lab=vss}
T {vcn: NMOS self-cascode, 5 uA; MNT replica of the NMOS cascode (W/4)} 2210 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -220 0 0 {name=MNB
L=2
W=1.5
nf=1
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
C {lab_pin.sym} 2120 -250 0 1 {name=l113 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2080 -220 0 0 {name=l114 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 -190 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -220 0 1 {name=l116 sig_type=std_logic lab=vss}
T {MNB (W/L 0.75) works at Vds 0.17-0.23 V: the OTA mirror's Vds} 2210 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1020 0 0 {name=MP6
L=1
W=40
nf=2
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
C {lab_pin.sym} 2820 -990 0 1 {name=l117 sig_type=std_logic lab=p6}
C {lab_pin.sym} 2780 -1020 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2820 -1050 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -1020 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {10 uA source for vbn (W/7 of the folding source), cascoded by MP6C} 2910 -1045 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -820 0 0 {name=MP6C
L=1
W=70
nf=4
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
C {lab_pin.sym} 2820 -790 0 1 {name=l121 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2780 -820 0 0 {name=l122 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2820 -850 0 1 {name=l123 sig_type=std_logic lab=p6}
C {lab_pin.sym} 2820 -820 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {} 2910 -845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -420 0 0 {name=MN6C
L=1
W=30
nf=1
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
C {lab_pin.sym} 2820 -450 0 1 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2780 -420 0 0 {name=l126 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2820 -390 0 1 {name=l127 sig_type=std_logic lab=y6}
C {lab_pin.sym} 2820 -420 0 1 {name=l128 sig_type=std_logic lab=vss}
T {vbn: low-voltage cascode diode; MN6C replica of the NMOS cascode (W/2)} 2910 -445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -220 0 0 {name=MN6
L=1
W=10
nf=1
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
C {lab_pin.sym} 2820 -250 0 1 {name=l129 sig_type=std_logic lab=y6}
C {lab_pin.sym} 2780 -220 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 -190 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -220 0 1 {name=l132 sig_type=std_logic lab=vss}
T {replica of the OTA tail at 10 uA (W/10, same L), Vds ~ 0.19 V as the tail's} 2910 -245 0 0 0.25 0.25 {}
