v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phdrv: phase driver, a logic phase to the gate pair of transmission gates} -80 -470 0 0 0.4 0.4 {}
T {Three inverters: in -> s -> en -> en_b. The first is skewed: a strong pull-up (MP1) and a weak,
long pull-down (MN1) on a fixed capacitor (MC), so s rises at once when in falls and falls slowly
when in rises. Off: in falling lifts s, en falls, en_b rises: 0.46 ns at tt.
On: in rising lets s ramp down; en rises when s crosses the second inverter's threshold, en_b
follows: 3.5 ns at tt. Two switches whose phases change at one clock edge therefore break before
they make (>= 1.8 ns at every corner, benches/phdrv_delay.sp); en leads en_b by 0.1 to 0.3 ns.
Seven devices and one slow node (s): a whole-circuit transient spends few device evaluations and
few matrix rows here (each kit MOS adds 4 to 6 rows), benches/phdrv_speed.sp.
drv scales the en and en_b inverters (drv >= 0.14 keeps every width legal); drv = 1 drives two tg of
wn 12.3 um, wp 24.6 um (the largest in netlist/bagdec.spice) plus 20 fF of wire on each output.
The en inverter's gate adds to MC, so the turn-on delay grows somewhat with drv.} -80 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 1 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MP1 2/0.15: the turn-off path, lifts s
(MC and the en inverter's gates) at
once when in falls.
MN1 0.42/4, the weak long pull-down:
s falls slowly when in rises; with MC
it sets the turn-on delay. Its gate
(1.7 um2) is most of in's load.} -60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MC
L=3
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 70 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 100 0 1 {name=l11 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 280 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {MC 1/3: the delay capacitor, a gate of
3 um2 (about 25 fF while s is high)
on s, source, drain and body on vss.
It fixes the delay apart from drv.} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=MPe
L=0.15
W='3*drv'
nf=1
mult=1
ad="'(3*drv)*0.29'"
pd="'2*((3*drv)+0.29)'"
as="'(3*drv)*0.29'"
ps="'2*((3*drv)+0.29)'"
nrd="'0.29/(3*drv)'"
nrs="'0.29/(3*drv)'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l15 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MNe
L=0.15
W='4*drv'
nf=1
mult=1
ad="'(4*drv)*0.29'"
pd="'2*((4*drv)+0.29)'"
as="'(4*drv)*0.29'"
ps="'2*((4*drv)+0.29)'"
nrd="'0.29/(4*drv)'"
nrs="'0.29/(4*drv)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 70 0 0 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l19 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 580 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {en = NOT s. MNe 4 drv: the turn-off
path, pulls the nfet gates and wire
(about 60 fF at drv = 1) and the en_b
inverter's gates down fast.
MPe 3 drv: turn-on, untimed beyond
the delay itself.} 500 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -100 0 0 {name=MPb
L=0.15
W='10*drv'
nf=1
mult=1
ad="'(10*drv)*0.29'"
pd="'2*((10*drv)+0.29)'"
as="'(10*drv)*0.29'"
ps="'2*((10*drv)+0.29)'"
nrd="'0.29/(10*drv)'"
nrs="'0.29/(10*drv)'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -70 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 100 0 0 {name=MNb
L=0.15
W='3*drv'
nf=1
mult=1
ad="'(3*drv)*0.29'"
pd="'2*((3*drv)+0.29)'"
as="'(3*drv)*0.29'"
ps="'2*((3*drv)+0.29)'"
nrd="'0.29/(3*drv)'"
nrs="'0.29/(3*drv)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 70 0 0 {name=l25 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 880 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 100 0 1 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 880 100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {en_b = NOT en. MPb 10 drv: the turn-off
path, pulls the pfet gates and wire (about
180 fF at drv = 1) up fast.
MNb 3 drv: turn-on; en_b falls 0.1 to
0.3 ns after en rises.} 800 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -120 -300 0 0 {name=p2 lab=en}
C {devices/opin.sym} -120 -270 0 0 {name=p3 lab=en_b}
C {devices/iopin.sym} -200 -270 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -240 0 1 {name=p5 lab=vss}
