* two merged sink units, one short unit, a dummy and a mirror unit
.subckt faglog_core vdd vss nc sc c1a
X1 sc nc vss vss sky130_fd_pr__nfet_01v8 ad=6.36 pd=25.06 as=6.36 ps=25.06 w=12 l=20
X2 sc nc vss vss sky130_fd_pr__nfet_01v8 ad=6.36 pd=25.06 as=6.36 ps=25.06 w=12 l=20
X3 sc nc vss vss sky130_fd_pr__nfet_01v8 ad=6.36 pd=25.06 as=6.36 ps=25.06 w=12 l=5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=6.36 pd=25.06 as=6.36 ps=25.06 w=12 l=20
X5 c1a c1a vdd vdd sky130_fd_pr__pfet_01v8 ad=5.3 pd=21.06 as=5.3 ps=21.06 w=10 l=10
X6 c1a vss sky130_fd_pr__cap_mim_m3_1 l=28.35 w=28.35
.ends faglog_core

.subckt faglog_output vdd vss outa outb out vcas
XPD d1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
.ends faglog_output
