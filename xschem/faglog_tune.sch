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
C {devices/opin.sym} -140 -60 0 0 {name=p10 lab=vcl}
C {devices/opin.sym} -140 -20 0 0 {name=p11 lab=rdy}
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
T {nc diode, one unit of the core sinks} 820 16 0 0 0.22 0.22 {}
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
T {tuning line nc, flat over supply and trimmed over temperature} 140 440 0 0 0.5 0.5 {layer=8}
L 4 140 472 1400 472 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=TPC
W=2
L=8
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 590 220 570 {lab=vdd}
C {devices/lab_pin.sym} 220 570 0 1 {name=l401 sig_type=std_logic lab=vdd}
N 220 650 220 670 {lab=pn}
C {devices/lab_pin.sym} 220 670 0 1 {name=l402 sig_type=std_logic lab=pn}
N 220 620 330 620 {lab=vdd}
C {devices/lab_pin.sym} 330 620 2 0 {name=l403 sig_type=std_logic lab=vdd}
N 180 620 160 620 {lab=pn}
C {devices/lab_pin.sym} 160 620 0 0 {name=l404 sig_type=std_logic lab=pn}
T {pfet line pn, twelve units
take 20 nA} 140 686 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=TNCK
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
N 220 790 220 770 {lab=pn}
C {devices/lab_pin.sym} 220 770 0 1 {name=l405 sig_type=std_logic lab=pn}
N 220 850 220 870 {lab=n1}
C {devices/lab_pin.sym} 220 870 0 1 {name=l406 sig_type=std_logic lab=n1}
N 220 820 330 820 {lab=vss}
C {devices/lab_pin.sym} 330 820 2 0 {name=l407 sig_type=std_logic lab=vss}
N 180 820 160 820 {lab=vrr}
C {devices/lab_pin.sym} 160 820 0 0 {name=l408 sig_type=std_logic lab=vrr}
T {cascode on vrr, holds n1
near r1} 140 886 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1020 0 0 {name=TNC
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
N 220 990 220 970 {lab=n1}
C {devices/lab_pin.sym} 220 970 0 1 {name=l409 sig_type=std_logic lab=n1}
N 220 1050 220 1070 {lab=vss}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l410 sig_type=std_logic lab=vss}
N 220 1020 330 1020 {lab=vss}
C {devices/lab_pin.sym} 330 1020 2 0 {name=l411 sig_type=std_logic lab=vss}
N 180 1020 160 1020 {lab=itune}
C {devices/lab_pin.sym} 160 1020 0 0 {name=l412 sig_type=std_logic lab=itune}
T {one unit, 20 nA} 140 1086 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 620 0 0 {name=TCP
W=2
L=8
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 590 520 570 {lab=vdd}
C {devices/lab_pin.sym} 520 570 0 1 {name=l413 sig_type=std_logic lab=vdd}
N 520 650 520 670 {lab=p1}
C {devices/lab_pin.sym} 520 670 0 1 {name=l414 sig_type=std_logic lab=p1}
N 520 620 630 620 {lab=vdd}
C {devices/lab_pin.sym} 630 620 2 0 {name=l415 sig_type=std_logic lab=vdd}
N 480 620 460 620 {lab=pn}
C {devices/lab_pin.sym} 460 620 0 0 {name=l416 sig_type=std_logic lab=pn}
T {13 units against 12
into nc, with TCPF} 440 686 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 820 0 0 {name=TCPK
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 790 520 770 {lab=p1}
C {devices/lab_pin.sym} 520 770 0 1 {name=l417 sig_type=std_logic lab=p1}
N 520 850 520 870 {lab=nc}
C {devices/lab_pin.sym} 520 870 0 1 {name=l418 sig_type=std_logic lab=nc}
N 520 820 630 820 {lab=vdd}
C {devices/lab_pin.sym} 630 820 2 0 {name=l419 sig_type=std_logic lab=vdd}
N 480 820 460 820 {lab=pb}
C {devices/lab_pin.sym} 460 820 0 0 {name=l420 sig_type=std_logic lab=pb}
T {lvt cascode on pb, holds p1
about 0.4 V below vdd} 440 886 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 620 0 0 {name=TLP
W=2
L=8
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 590 820 570 {lab=vdd}
C {devices/lab_pin.sym} 820 570 0 1 {name=l421 sig_type=std_logic lab=vdd}
N 820 650 820 670 {lab=p2}
C {devices/lab_pin.sym} 820 670 0 1 {name=l422 sig_type=std_logic lab=p2}
N 820 620 930 620 {lab=vdd}
C {devices/lab_pin.sym} 930 620 2 0 {name=l423 sig_type=std_logic lab=vdd}
N 780 620 760 620 {lab=pn}
C {devices/lab_pin.sym} 760 620 0 0 {name=l424 sig_type=std_logic lab=pn}
T {six units, 10 nA
into the lvt diode} 740 686 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 820 0 0 {name=TLPK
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 790 820 770 {lab=p2}
C {devices/lab_pin.sym} 820 770 0 1 {name=l425 sig_type=std_logic lab=p2}
N 820 850 820 870 {lab=nl}
C {devices/lab_pin.sym} 820 870 0 1 {name=l426 sig_type=std_logic lab=nl}
N 820 820 930 820 {lab=vdd}
C {devices/lab_pin.sym} 930 820 2 0 {name=l427 sig_type=std_logic lab=vdd}
N 780 820 760 820 {lab=pb}
C {devices/lab_pin.sym} 760 820 0 0 {name=l428 sig_type=std_logic lab=pb}
T {lvt cascode on pb} 740 886 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1020 0 0 {name=TL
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 990 820 970 {lab=nl}
C {devices/lab_pin.sym} 820 970 0 1 {name=l429 sig_type=std_logic lab=nl}
N 820 1050 820 1070 {lab=vss}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l430 sig_type=std_logic lab=vss}
N 820 1020 930 1020 {lab=vss}
C {devices/lab_pin.sym} 930 1020 2 0 {name=l431 sig_type=std_logic lab=vss}
N 780 1020 760 1020 {lab=nl}
C {devices/lab_pin.sym} 760 1020 0 0 {name=l432 sig_type=std_logic lab=nl}
T {lvt diode nl, one unit} 740 1086 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1020 0 0 {name=TS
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
N 1120 990 1120 970 {lab=nc}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l433 sig_type=std_logic lab=nc}
N 1120 1050 1120 1070 {lab=vss}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l434 sig_type=std_logic lab=vss}
N 1120 1020 1230 1020 {lab=vss}
C {devices/lab_pin.sym} 1230 1020 2 0 {name=l435 sig_type=std_logic lab=vss}
N 1080 1020 1060 1020 {lab=nl}
C {devices/lab_pin.sym} 1060 1020 0 0 {name=l436 sig_type=std_logic lab=nl}
T {one regular unit on nl draws
0.8 nA from nc at 27 C, steeper
than PTAT, so nc falls below it} 1040 1086 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 620 0 0 {name=TCPF1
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
N 1420 590 1420 570 {lab=vdd}
C {devices/lab_pin.sym} 1420 570 0 1 {name=lF0a sig_type=std_logic lab=vdd}
N 1420 650 1420 670 {lab=pf1}
C {devices/lab_pin.sym} 1420 670 0 1 {name=lF0b sig_type=std_logic lab=pf1}
N 1420 620 1530 620 {lab=vdd}
C {devices/lab_pin.sym} 1530 620 2 0 {name=lF0c sig_type=std_logic lab=vdd}
N 1380 620 1360 620 {lab=pn}
C {devices/lab_pin.sym} 1360 620 0 0 {name=lF0d sig_type=std_logic lab=pn}
C {sky130_fd_pr/pfet_01v8.sym} 1400 820 0 0 {name=TCPF2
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
N 1420 790 1420 770 {lab=pf1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=lF1a sig_type=std_logic lab=pf1}
N 1420 850 1420 870 {lab=pf2}
C {devices/lab_pin.sym} 1420 870 0 1 {name=lF1b sig_type=std_logic lab=pf2}
N 1420 820 1530 820 {lab=vdd}
C {devices/lab_pin.sym} 1530 820 2 0 {name=lF1c sig_type=std_logic lab=vdd}
N 1380 820 1360 820 {lab=pn}
C {devices/lab_pin.sym} 1360 820 0 0 {name=lF1d sig_type=std_logic lab=pn}
C {sky130_fd_pr/pfet_01v8.sym} 1700 620 0 0 {name=TCPF3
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
N 1720 590 1720 570 {lab=pf2}
C {devices/lab_pin.sym} 1720 570 0 1 {name=lF2a sig_type=std_logic lab=pf2}
N 1720 650 1720 670 {lab=pf3}
C {devices/lab_pin.sym} 1720 670 0 1 {name=lF2b sig_type=std_logic lab=pf3}
N 1720 620 1830 620 {lab=vdd}
C {devices/lab_pin.sym} 1830 620 2 0 {name=lF2c sig_type=std_logic lab=vdd}
N 1680 620 1660 620 {lab=pn}
C {devices/lab_pin.sym} 1660 620 0 0 {name=lF2d sig_type=std_logic lab=pn}
C {sky130_fd_pr/pfet_01v8.sym} 1700 820 0 0 {name=TCPF4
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
N 1720 790 1720 770 {lab=pf3}
C {devices/lab_pin.sym} 1720 770 0 1 {name=lF3a sig_type=std_logic lab=pf3}
N 1720 850 1720 870 {lab=p1}
C {devices/lab_pin.sym} 1720 870 0 1 {name=lF3b sig_type=std_logic lab=p1}
N 1720 820 1830 820 {lab=vdd}
C {devices/lab_pin.sym} 1830 820 2 0 {name=lF3c sig_type=std_logic lab=vdd}
N 1680 820 1660 820 {lab=pn}
C {devices/lab_pin.sym} 1660 820 0 0 {name=lF3d sig_type=std_logic lab=pn}
T {four units in series on pn (TCPF1 to 4),
about a quarter of a unit into p1 beside TCP:
nc takes about 13 1/4 units against 12, which
centres the cutoff between its limits} 1340 936 0 0 0.22 0.22 {}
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
T {core sources ready, lref held until then} 140 1240 0 0 0.5 0.5 {layer=8}
L 4 140 1272 2400 1272 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=PR
W=24
L=20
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
N 220 1390 220 1370 {lab=vdd}
C {devices/lab_pin.sym} 220 1370 0 1 {name=lPRt sig_type=std_logic lab=vdd}
N 220 1450 220 1470 {lab=ptq}
C {devices/lab_pin.sym} 220 1470 0 1 {name=lPRb sig_type=std_logic lab=ptq}
N 220 1420 330 1420 {lab=vdd}
C {devices/lab_pin.sym} 330 1420 2 0 {name=lPRw sig_type=std_logic lab=vdd}
N 180 1420 160 1420 {lab=ptq}
C {devices/lab_pin.sym} 160 1420 0 0 {name=lPRg sig_type=std_logic lab=ptq}
T {replica of one core source unit
(24/20), diode ptq} 140 1486 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1420 0 0 {name=PM
W=24
L=20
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
N 520 1390 520 1370 {lab=vdd}
C {devices/lab_pin.sym} 520 1370 0 1 {name=lPMt sig_type=std_logic lab=vdd}
N 520 1450 520 1470 {lab=rdy}
C {devices/lab_pin.sym} 520 1470 0 1 {name=lPMb sig_type=std_logic lab=rdy}
N 520 1420 630 1420 {lab=vdd}
C {devices/lab_pin.sym} 630 1420 2 0 {name=lPMw sig_type=std_logic lab=vdd}
N 480 1420 460 1420 {lab=ptq}
C {devices/lab_pin.sym} 460 1420 0 0 {name=lPMg sig_type=std_logic lab=ptq}
T {sense unit, copies the replica
current into rdy} 440 1486 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1420 0 0 {name=NR1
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
N 820 1390 820 1370 {lab=ptq}
C {devices/lab_pin.sym} 820 1370 0 1 {name=lNR1t sig_type=std_logic lab=ptq}
N 820 1450 820 1470 {lab=nr1}
C {devices/lab_pin.sym} 820 1470 0 1 {name=lNR1b sig_type=std_logic lab=nr1}
N 820 1420 930 1420 {lab=vss}
C {devices/lab_pin.sym} 930 1420 2 0 {name=lNR1w sig_type=std_logic lab=vss}
N 780 1420 760 1420 {lab=nc}
C {devices/lab_pin.sym} 760 1420 0 0 {name=lNR1g sig_type=std_logic lab=nc}
T {five core sink units (12/20) in series
on nc, a fifth of a unit. ptq carries two
pfet units on it, pt fourteen on two sink
units, so ptq settles 1.4 times later} 740 1486 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1670 0 0 {name=NR2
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
N 1120 1640 1120 1620 {lab=nr1}
C {devices/lab_pin.sym} 1120 1620 0 1 {name=lNR2t sig_type=std_logic lab=nr1}
N 1120 1700 1120 1720 {lab=nr2}
C {devices/lab_pin.sym} 1120 1720 0 1 {name=lNR2b sig_type=std_logic lab=nr2}
N 1120 1670 1230 1670 {lab=vss}
C {devices/lab_pin.sym} 1230 1670 2 0 {name=lNR2w sig_type=std_logic lab=vss}
N 1080 1670 1060 1670 {lab=nc}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=lNR2g sig_type=std_logic lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1420 0 0 {name=NR3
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
N 1420 1390 1420 1370 {lab=nr2}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=lNR3t sig_type=std_logic lab=nr2}
N 1420 1450 1420 1470 {lab=nr3}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=lNR3b sig_type=std_logic lab=nr3}
N 1420 1420 1530 1420 {lab=vss}
C {devices/lab_pin.sym} 1530 1420 2 0 {name=lNR3w sig_type=std_logic lab=vss}
N 1380 1420 1360 1420 {lab=nc}
C {devices/lab_pin.sym} 1360 1420 0 0 {name=lNR3g sig_type=std_logic lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1670 0 0 {name=NR4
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
N 1720 1640 1720 1620 {lab=nr3}
C {devices/lab_pin.sym} 1720 1620 0 1 {name=lNR4t sig_type=std_logic lab=nr3}
N 1720 1700 1720 1720 {lab=nr4}
C {devices/lab_pin.sym} 1720 1720 0 1 {name=lNR4b sig_type=std_logic lab=nr4}
N 1720 1670 1830 1670 {lab=vss}
C {devices/lab_pin.sym} 1830 1670 2 0 {name=lNR4w sig_type=std_logic lab=vss}
N 1680 1670 1660 1670 {lab=nc}
C {devices/lab_pin.sym} 1660 1670 0 0 {name=lNR4g sig_type=std_logic lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1420 0 0 {name=NR5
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
N 2020 1390 2020 1370 {lab=nr4}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=lNR5t sig_type=std_logic lab=nr4}
N 2020 1450 2020 1470 {lab=vss}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=lNR5b sig_type=std_logic lab=vss}
N 2020 1420 2130 1420 {lab=vss}
C {devices/lab_pin.sym} 2130 1420 2 0 {name=lNR5w sig_type=std_logic lab=vss}
N 1980 1420 1960 1420 {lab=nc}
C {devices/lab_pin.sym} 1960 1420 0 0 {name=lNR5g sig_type=std_logic lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=ND1
W=0.5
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
N 220 1970 220 1950 {lab=rdy}
C {devices/lab_pin.sym} 220 1950 0 1 {name=lND1t sig_type=std_logic lab=rdy}
N 220 2030 220 2050 {lab=nd1}
C {devices/lab_pin.sym} 220 2050 0 1 {name=lND1b sig_type=std_logic lab=nd1}
N 220 2000 330 2000 {lab=vss}
C {devices/lab_pin.sym} 330 2000 2 0 {name=lND1w sig_type=std_logic lab=vss}
N 180 2000 160 2000 {lab=itune}
C {devices/lab_pin.sym} 160 2000 0 0 {name=lND1g sig_type=std_logic lab=itune}
T {two 0.5/20 units in series on itune,
about 1 nA, a quarter of the sense current} 140 2066 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2250 0 0 {name=ND2
W=0.5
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
N 220 2220 220 2200 {lab=nd1}
C {devices/lab_pin.sym} 220 2200 0 1 {name=lND2t sig_type=std_logic lab=nd1}
N 220 2280 220 2300 {lab=vss}
C {devices/lab_pin.sym} 220 2300 0 1 {name=lND2b sig_type=std_logic lab=vss}
N 220 2250 330 2250 {lab=vss}
C {devices/lab_pin.sym} 330 2250 2 0 {name=lND2w sig_type=std_logic lab=vss}
N 180 2250 160 2250 {lab=itune}
C {devices/lab_pin.sym} 160 2250 0 0 {name=lND2g sig_type=std_logic lab=itune}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=PI
W=1
L=1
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
N 820 1970 820 1950 {lab=vdd}
C {devices/lab_pin.sym} 820 1950 0 1 {name=lPIt sig_type=std_logic lab=vdd}
N 820 2030 820 2050 {lab=nrdy}
C {devices/lab_pin.sym} 820 2050 0 1 {name=lPIb sig_type=std_logic lab=nrdy}
N 820 2000 930 2000 {lab=vdd}
C {devices/lab_pin.sym} 930 2000 2 0 {name=lPIw sig_type=std_logic lab=vdd}
N 780 2000 760 2000 {lab=rdy}
C {devices/lab_pin.sym} 760 2000 0 0 {name=lPIg sig_type=std_logic lab=rdy}
T {inverter; nrdy stays high
until rdy rises} 740 2066 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=NI1
W=0.5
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
N 1120 1970 1120 1950 {lab=nrdy}
C {devices/lab_pin.sym} 1120 1950 0 1 {name=lNI1t sig_type=std_logic lab=nrdy}
N 1120 2030 1120 2050 {lab=ni1}
C {devices/lab_pin.sym} 1120 2050 0 1 {name=lNI1b sig_type=std_logic lab=ni1}
N 1120 2000 1230 2000 {lab=vss}
C {devices/lab_pin.sym} 1230 2000 2 0 {name=lNI1w sig_type=std_logic lab=vss}
N 1080 2000 1060 2000 {lab=itune}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=lNI1g sig_type=std_logic lab=itune}
T {1 nA pull-down, as ND1 and ND2} 1040 2066 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2250 0 0 {name=NI2
W=0.5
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
N 1120 2220 1120 2200 {lab=ni1}
C {devices/lab_pin.sym} 1120 2200 0 1 {name=lNI2t sig_type=std_logic lab=ni1}
N 1120 2280 1120 2300 {lab=vss}
C {devices/lab_pin.sym} 1120 2300 0 1 {name=lNI2b sig_type=std_logic lab=vss}
N 1120 2250 1230 2250 {lab=vss}
C {devices/lab_pin.sym} 1230 2250 2 0 {name=lNI2w sig_type=std_logic lab=vss}
N 1080 2250 1060 2250 {lab=itune}
C {devices/lab_pin.sym} 1060 2250 0 0 {name=lNI2g sig_type=std_logic lab=itune}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=NH
W=2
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
N 1520 1970 1520 1950 {lab=lref}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=lNHt sig_type=std_logic lab=lref}
N 1520 2030 1520 2050 {lab=vss}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=lNHb sig_type=std_logic lab=vss}
N 1520 2000 1630 2000 {lab=vss}
C {devices/lab_pin.sym} 1630 2000 2 0 {name=lNHw sig_type=std_logic lab=vss}
N 1480 2000 1460 2000 {lab=nrdy}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=lNHg sig_type=std_logic lab=nrdy}
T {holds lref at vss while nrdy is high,
so node 1 cannot rise above nodes 2
and 3 before their sources conduct;
2/1 sinks the compressor and expander
currents} 1440 2066 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2000 0 0 {name=NV
W=1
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
N 1920 1970 1920 1950 {lab=vrr}
C {devices/lab_pin.sym} 1920 1950 0 1 {name=lNVt sig_type=std_logic lab=vrr}
N 1920 2030 1920 2050 {lab=vcl}
C {devices/lab_pin.sym} 1920 2050 0 1 {name=lNVb sig_type=std_logic lab=vcl}
N 1920 2000 2030 2000 {lab=vss}
C {devices/lab_pin.sym} 2030 2000 2 0 {name=lNVw sig_type=std_logic lab=vss}
N 1880 2000 1860 2000 {lab=rdy}
C {devices/lab_pin.sym} 1860 2000 0 0 {name=lNVg sig_type=std_logic lab=rdy}
T {clamp gate switch, nfet half;
vcl follows vrr once rdy is high} 1840 2066 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2000 0 0 {name=PV
W=1
L=1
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
N 2220 1970 2220 1950 {lab=vrr}
C {devices/lab_pin.sym} 2220 1950 0 1 {name=lPVt sig_type=std_logic lab=vrr}
N 2220 2030 2220 2050 {lab=vcl}
C {devices/lab_pin.sym} 2220 2050 0 1 {name=lPVb sig_type=std_logic lab=vcl}
N 2220 2000 2330 2000 {lab=vdd}
C {devices/lab_pin.sym} 2330 2000 2 0 {name=lPVw sig_type=std_logic lab=vdd}
N 2180 2000 2160 2000 {lab=nrdy}
C {devices/lab_pin.sym} 2160 2000 0 0 {name=lPVg sig_type=std_logic lab=nrdy}
T {pfet half, passes vrr near 1 V} 2140 2066 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2000 0 0 {name=NL1
W=1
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
N 2520 1970 2520 1950 {lab=vcl}
C {devices/lab_pin.sym} 2520 1950 0 1 {name=lNL1t sig_type=std_logic lab=vcl}
N 2520 2030 2520 2050 {lab=nl1}
C {devices/lab_pin.sym} 2520 2050 0 1 {name=lNL1b sig_type=std_logic lab=nl1}
N 2520 2000 2630 2000 {lab=vss}
C {devices/lab_pin.sym} 2630 2000 2 0 {name=lNL1w sig_type=std_logic lab=vss}
N 2480 2000 2460 2000 {lab=nrdy}
C {devices/lab_pin.sym} 2460 2000 0 0 {name=lNL1g sig_type=std_logic lab=nrdy}
T {holds the input clamps off while
lref is held and the pins sit low} 2440 2066 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2250 0 0 {name=NL2
W=0.5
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
N 2520 2220 2520 2200 {lab=nl1}
C {devices/lab_pin.sym} 2520 2200 0 1 {name=lNL2t sig_type=std_logic lab=nl1}
N 2520 2280 2520 2300 {lab=vss}
C {devices/lab_pin.sym} 2520 2300 0 1 {name=lNL2b sig_type=std_logic lab=vss}
N 2520 2250 2630 2250 {lab=vss}
C {devices/lab_pin.sym} 2630 2250 2 0 {name=lNL2w sig_type=std_logic lab=vss}
N 2480 2250 2460 2250 {lab=itune}
C {devices/lab_pin.sym} 2460 2250 0 0 {name=lNL2g sig_type=std_logic lab=itune}
T {0.5/20 on itune limits the pull-down
to about 2 nA, so vrr does not sag
while the switch closes} 2440 2316 0 0 0.22 0.22 {}
