v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -620 600 -620 {}
T {faglog_tune.sch  Tuning current reference and bias lines} -400 -608 0 0 0.5 0.5 {}
L 4 -400 -564 600 -564 {}
C {devices/iopin.sym} -140 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -140 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -140 -340 0 0 {name=p3 lab=itune}
C {devices/opin.sym} -140 -300 0 0 {name=p4 lab=pb}
C {devices/opin.sym} -140 -260 0 0 {name=p5 lab=nc}
C {devices/opin.sym} -140 -220 0 0 {name=p6 lab=vrr}
C {devices/opin.sym} -140 -180 0 0 {name=p7 lab=vcas}
C {devices/iopin.sym} -140 -140 0 0 {name=p8 lab=lref}
C {devices/opin.sym} -140 -100 0 0 {name=p9 lab=vrs}
T {itune sink and pfet line pb} 140 -460 0 0 0.5 0.5 {layer=8}
L 4 140 -428 660 -428 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=TN
W=2
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -80 220 -100 {lab=itune}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l1 sig_type=std_logic lab=itune}
N 220 -20 220 0 {lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N 220 -50 330 -50 {lab=vss}
C {devices/lab_pin.sym} 330 -50 2 0 {name=l3 sig_type=std_logic lab=vss}
N 180 -50 160 -50 {lab=itune}
N 160 -50 160 -100 {lab=itune}
N 160 -100 220 -100 {lab=itune}
T {five nfet units take itune (100 nA)
so one unit carries 20 nA} 140 16 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=TNB
W=2
L=8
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
N 520 -80 520 -100 {lab=pb}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l4 sig_type=std_logic lab=pb}
N 520 -20 520 0 {lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l5 sig_type=std_logic lab=vss}
N 520 -50 630 -50 {lab=vss}
C {devices/lab_pin.sym} 630 -50 2 0 {name=l6 sig_type=std_logic lab=vss}
N 480 -50 460 -50 {lab=itune}
C {devices/lab_pin.sym} 460 -50 0 0 {name=l7 sig_type=std_logic lab=itune}
T {one unit, 20 nA into pb} 440 16 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=TP
W=2
L=8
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
N 520 -330 520 -350 {lab=vdd}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 520 -270 520 -250 {lab=pb}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l9 sig_type=std_logic lab=pb}
N 520 -300 630 -300 {lab=vdd}
C {devices/lab_pin.sym} 630 -300 2 0 {name=l10 sig_type=std_logic lab=vdd}
N 480 -300 460 -300 {lab=pb}
N 460 -300 460 -250 {lab=pb}
N 460 -250 520 -250 {lab=pb}
T {pfet line pb, diode} 440 -234 0 0 0.22 0.22 {}
T {nfet line nc} 820 -460 0 0 0.5 0.5 {layer=8}
L 4 820 -428 1080 -428 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -300 0 0 {name=TCP
W=2
L=8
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
N 900 -330 900 -350 {lab=vdd}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 900 -270 900 -250 {lab=nc}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l12 sig_type=std_logic lab=nc}
N 900 -300 1010 -300 {lab=vdd}
C {devices/lab_pin.sym} 1010 -300 2 0 {name=l13 sig_type=std_logic lab=vdd}
N 860 -300 840 -300 {lab=pb}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l14 sig_type=std_logic lab=pb}
T {nc derived from pb, so the core
sinks track its pfet sources} 820 -234 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -50 0 0 {name=TCN
W=12
L=20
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
N 900 -80 900 -100 {lab=sc_tcn}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l15 sig_type=std_logic lab=sc_tcn}
N 900 -20 900 0 {lab=vss}
C {devices/lab_pin.sym} 900 0 0 1 {name=l16 sig_type=std_logic lab=vss}
N 900 -50 1010 -50 {lab=vss}
C {devices/lab_pin.sym} 1010 -50 2 0 {name=l17 sig_type=std_logic lab=vss}
N 860 -50 840 -50 {lab=nc}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l17g sig_type=std_logic lab=nc}
T {nc derived from pb, so the core
sinks track its pfet sources} 820 16 0 0 0.22 0.22 {}
T {reference vrr} 1200 -460 0 0 0.5 0.5 {layer=8}
L 4 1200 -428 1460 -428 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=RP
W=2
L=8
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
N 1280 -330 1280 -350 {lab=vdd}
C {devices/lab_pin.sym} 1280 -350 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1280 -270 1280 -250 {lab=vrr}
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l19 sig_type=std_logic lab=vrr}
N 1280 -300 1390 -300 {lab=vdd}
C {devices/lab_pin.sym} 1390 -300 2 0 {name=l20 sig_type=std_logic lab=vdd}
N 1240 -300 1220 -300 {lab=pb}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l21 sig_type=std_logic lab=pb}
T {vrr, reference for lref
and gate of the input clamps} 1200 -234 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -50 0 0 {name=RA
W=2
L=8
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
N 1280 -80 1280 -100 {lab=vrr}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l22 sig_type=std_logic lab=vrr}
N 1280 -20 1280 0 {lab=r1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l23 sig_type=std_logic lab=r1}
N 1280 -50 1390 -50 {lab=vss}
C {devices/lab_pin.sym} 1390 -50 2 0 {name=l24 sig_type=std_logic lab=vss}
N 1240 -50 1220 -50 {lab=vrr}
N 1220 -50 1220 -100 {lab=vrr}
N 1220 -100 1280 -100 {lab=vrr}
T {vrr, reference for lref
and gate of the input clamps} 1200 16 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=RB
W=20
L=1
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
N 1280 170 1280 150 {lab=r1}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l25 sig_type=std_logic lab=r1}
N 1280 230 1280 250 {lab=vss}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1280 200 1390 200 {lab=vss}
C {devices/lab_pin.sym} 1390 200 2 0 {name=l27 sig_type=std_logic lab=vss}
N 1240 200 1220 200 {lab=r1}
N 1220 200 1220 150 {lab=r1}
N 1220 150 1280 150 {lab=r1}
T {vrr, reference for lref
and gate of the input clamps} 1200 266 0 0 0.22 0.22 {}
T {cascode bias vcas} 1580 -460 0 0 0.5 0.5 {layer=8}
L 4 1580 -428 1840 -428 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -300 0 0 {name=CP
W=2
L=8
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
N 1660 -330 1660 -350 {lab=vdd}
C {devices/lab_pin.sym} 1660 -350 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 1660 -270 1660 -250 {lab=vcas}
C {devices/lab_pin.sym} 1660 -250 0 1 {name=l29 sig_type=std_logic lab=vcas}
N 1660 -300 1770 -300 {lab=vdd}
C {devices/lab_pin.sym} 1770 -300 2 0 {name=l30 sig_type=std_logic lab=vdd}
N 1620 -300 1600 -300 {lab=pb}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l31 sig_type=std_logic lab=pb}
T {vcas for the output cascodes} 1580 -234 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -50 0 0 {name=CA
W=2
L=8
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
N 1660 -80 1660 -100 {lab=vcas}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l32 sig_type=std_logic lab=vcas}
N 1660 -20 1660 0 {lab=c1}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l33 sig_type=std_logic lab=c1}
N 1660 -50 1770 -50 {lab=vss}
C {devices/lab_pin.sym} 1770 -50 2 0 {name=l34 sig_type=std_logic lab=vss}
N 1620 -50 1600 -50 {lab=vcas}
N 1600 -50 1600 -100 {lab=vcas}
N 1600 -100 1660 -100 {lab=vcas}
T {vcas for the output cascodes} 1580 16 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=CB
W=2
L=8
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
N 1660 170 1660 150 {lab=c1}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l35 sig_type=std_logic lab=c1}
N 1660 230 1660 250 {lab=vss}
C {devices/lab_pin.sym} 1660 250 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1660 200 1770 200 {lab=vss}
C {devices/lab_pin.sym} 1770 200 2 0 {name=l37 sig_type=std_logic lab=vss}
N 1620 200 1600 200 {lab=c1}
N 1600 200 1600 150 {lab=c1}
N 1600 150 1660 150 {lab=c1}
T {vcas for the output cascodes} 1580 266 0 0 0.22 0.22 {}
T {reference node follower} 1940 -100 0 0 0.5 0.5 {layer=8}
L 4 1940 -68 2460 -68 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 50 0 0 {name=FP
W=2
L=8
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
N 2020 20 2020 0 {lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l195 sig_type=std_logic lab=vdd}
N 2020 80 2020 100 {lab=vrs}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l196 sig_type=std_logic lab=vrs}
N 2020 50 2130 50 {lab=vdd}
C {devices/lab_pin.sym} 2130 50 2 0 {name=l197 sig_type=std_logic lab=vdd}
N 1980 50 1960 50 {lab=pb}
C {devices/lab_pin.sym} 1960 50 0 0 {name=l198 sig_type=std_logic lab=pb}
T {flipped follower bias,
one pfet unit} 1940 116 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=F1
W=2
L=8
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
N 2020 270 2020 250 {lab=vrs}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l199 sig_type=std_logic lab=vrs}
N 2020 330 2020 350 {lab=lref}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l200 sig_type=std_logic lab=lref}
N 2020 300 2130 300 {lab=vss}
C {devices/lab_pin.sym} 2130 300 2 0 {name=l201 sig_type=std_logic lab=vss}
N 1980 300 1960 300 {lab=vrr}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l202 sig_type=std_logic lab=vrr}
T {flipped follower input,
holds lref from vrr} 1940 366 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 550 0 0 {name=FC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2320 520 2320 500 {lab=vrs}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l207 sig_type=std_logic lab=vrs}
N 2320 580 2320 600 {lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l208 sig_type=std_logic lab=vss}
T {compensates the
follower loop} 2260 616 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -50 0 0 {name=TCNU
W=12
L=1.25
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
N 3420 -80 3420 -100 {lab=nc}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=lTCNUt sig_type=std_logic lab=nc}
N 3420 -20 3420 0 {lab=sc_tcn}
C {devices/lab_pin.sym} 3420 0 0 1 {name=lTCNUb sig_type=std_logic lab=sc_tcn}
N 3420 -50 3530 -50 {lab=vss}
C {devices/lab_pin.sym} 3530 -50 2 0 {name=lTCNUw sig_type=std_logic lab=vss}
N 3380 -50 3360 -50 {lab=nc}
C {devices/lab_pin.sym} 3360 -50 0 0 {name=lTCNUg sig_type=std_logic lab=nc}
T {self-cascode of the nc diode, like the
core's sinks on nc, so their ratio holds} 3340 16 0 0 0.22 0.22 {}
