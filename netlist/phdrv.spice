* phdrv: generated from xschem/phdrv.sch and xschem/phdrv.sym by
* scripts/netlist_cell.sh phdrv (xschem V3.4.7); do not edit, edit the schematic.
.subckt phdrv in en en_b vdd vss  drv=1
*.ipin in
*.opin en
*.opin en_b
*.iopin vdd
*.iopin vss
XMP1 s in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMN1 s in vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
+ mult=1 m=1
XMC vss s vss vss sky130_fd_pr__nfet_01v8 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPe en s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W='3*drv' nf=1 ad='(3*drv)*0.29' as='(3*drv)*0.29' pd='2*((3*drv)+0.29)' ps='2*((3*drv)+0.29)'
+ nrd='0.29/(3*drv)' nrs='0.29/(3*drv)' sa=0 sb=0 sd=0 mult=1 m=1
XMNe en s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W='4*drv' nf=1 ad='(4*drv)*0.29' as='(4*drv)*0.29' pd='2*((4*drv)+0.29)' ps='2*((4*drv)+0.29)'
+ nrd='0.29/(4*drv)' nrs='0.29/(4*drv)' sa=0 sb=0 sd=0 mult=1 m=1
XMPb en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W='10*drv' nf=1 ad='(10*drv)*0.29' as='(10*drv)*0.29' pd='2*((10*drv)+0.29)' ps='2*((10*drv)+0.29)'
+ nrd='0.29/(10*drv)' nrs='0.29/(10*drv)' sa=0 sb=0 sd=0 mult=1 m=1
XMNb en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W='3*drv' nf=1 ad='(3*drv)*0.29' as='(3*drv)*0.29' pd='2*((3*drv)+0.29)' ps='2*((3*drv)+0.29)'
+ nrd='0.29/(3*drv)' nrs='0.29/(3*drv)' sa=0 sb=0 sd=0 mult=1 m=1
.ends
