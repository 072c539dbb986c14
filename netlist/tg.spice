* tg: generated from xschem/tg.sch and xschem/tg.sym by
* scripts/netlist_cell.sh tg (xschem V3.4.7); do not edit, edit the schematic.
.subckt tg a b en en_b vdd vss  wn=0.84 wp=1.68
*.iopin a
*.iopin b
*.ipin en
*.ipin en_b
*.iopin vdd
*.iopin vss
XM1 a en b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W='wn' nf=2 ad='wn/2*0.29' as='wn*0.29' pd='wn+0.58' ps='2*wn+1.16' nrd='0.29/wn'
+ nrs='0.29/wn' sa=0 sb=0 sd=0 mult=1 m=1
XM2 a en_b b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W='wp' nf=2 ad='wp/2*0.29' as='wp*0.29' pd='wp+0.58' ps='2*wp+1.16' nrd='0.29/wp'
+ nrs='0.29/wp' sa=0 sb=0 sd=0 mult=1 m=1
.ends
