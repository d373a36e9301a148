* the reference with its devices, ports and continuation lines in another order, which must compare equal
.subckt pair ibias out2 out1 inn inp vss vdd
XM7 s ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM2 out2 inn s vss sky130_fd_pr__nfet_01v8_lvt L=1.0 W=1.50 nf=2 ad=0.2175 as=0.435 pd=2.08
+ ps=4.16 nrd=0.1933333333 nrs=0.1933333333 sa=0 sb=0 sd=0 mult=1 m=1
XM1 out1 inp s vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
+ nrd=0.1933333333 nrs=0.1933333333 sa=0 sb=0 sd=0 mult=1 m=1
.ends
