v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -760 -500 240 -500 {}
T {faglog_core.sch  Log-domain ladder core, halves A and B} -760 -488 0 0 0.5 0.5 {}
L 4 -760 -444 240 -444 {}
C {devices/iopin.sym} -600 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -180 0 0 {name=p3 lab=ina}
C {devices/iopin.sym} -600 -140 0 0 {name=p4 lab=inb}
C {devices/ipin.sym} -600 -100 0 0 {name=p5 lab=la}
C {devices/ipin.sym} -600 -60 0 0 {name=p6 lab=lb}
C {devices/opin.sym} -600 -20 0 0 {name=p7 lab=outa}
C {devices/opin.sym} -600 20 0 0 {name=p8 lab=outb}
C {devices/opin.sym} -600 60 0 0 {name=p9 lab=lref}
C {devices/ipin.sym} -600 100 0 0 {name=p10 lab=vrs}
C {devices/ipin.sym} -600 140 0 0 {name=p11 lab=nc}
C {devices/ipin.sym} -600 180 0 0 {name=p12 lab=vrr}
T {half A} -40 -130 0 0 0.8 0.8 {layer=8}
T {input pair and expander} -60 0 0 0 0.5 0.5 {layer=8}
L 4 -60 32 760 32 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MINa
W=16
L=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 370 20 350 {lab=ina}
C {devices/lab_pin.sym} 20 350 0 1 {name=l1 sig_type=std_logic lab=ina}
N 20 430 20 450 {lab=lref}
C {devices/lab_pin.sym} 20 450 0 1 {name=l2 sig_type=std_logic lab=lref}
N 20 400 130 400 {lab=vss}
C {devices/lab_pin.sym} 130 400 2 0 {name=l3 sig_type=std_logic lab=vss}
N -20 400 -40 400 {lab=la}
C {devices/lab_pin.sym} -40 400 0 0 {name=l4 sig_type=std_logic lab=la}
T {compressor, 16 units of the 16/4 SD device,
weak inversion up to the 3 uA crest} -60 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=N1INa
W=16
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 370 320 350 {lab=vdd}
C {devices/lab_pin.sym} 320 350 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 320 430 320 450 {lab=c1a}
C {devices/lab_pin.sym} 320 450 0 1 {name=l6 sig_type=std_logic lab=c1a}
N 320 400 430 400 {lab=vss}
C {devices/lab_pin.sym} 430 400 2 0 {name=l7 sig_type=std_logic lab=vss}
N 280 400 260 400 {lab=la}
C {devices/lab_pin.sym} 260 400 0 0 {name=l8 sig_type=std_logic lab=la}
T {input coupling, 4 SD units, 4:16 with the
compressor, sets the ladder input gain of 2} 240 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Ea
W=16
L=4
nf=1
mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 370 620 350 {lab=outa}
C {devices/lab_pin.sym} 620 350 0 1 {name=l9 sig_type=std_logic lab=outa}
N 620 430 620 450 {lab=lref}
C {devices/lab_pin.sym} 620 450 0 1 {name=l10 sig_type=std_logic lab=lref}
N 620 400 730 400 {lab=vss}
C {devices/lab_pin.sym} 730 400 2 0 {name=l11 sig_type=std_logic lab=vss}
N 580 400 560 400 {lab=g3a}
C {devices/lab_pin.sym} 560 400 0 0 {name=l12 sig_type=std_logic lab=g3a}
T {expander, 14 SD units; 14:2 with the node-3
diode trims the half's gain to unity} 540 466 0 0 0.22 0.22 {}
T {node 1} 920 0 0 0 0.5 0.5 {layer=8}
L 4 920 32 1440 32 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 150 0 0 {name=P1a
W=24
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1000 120 1000 100 {lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1000 180 1000 200 {lab=g1a}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l14 sig_type=std_logic lab=g1a}
N 1000 150 1110 150 {lab=vdd}
C {devices/lab_pin.sym} 1110 150 2 0 {name=l15 sig_type=std_logic lab=vdd}
N 960 150 940 150 {lab=pt}
C {devices/lab_pin.sym} 940 150 0 0 {name=l16 sig_type=std_logic lab=pt}
T {tuning source, 2 units of the 24/20 pfet,
480 um2 each for matching (1.5 %/mV on F)} 920 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=D1a
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1000 370 1000 350 {lab=g1a}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l17 sig_type=std_logic lab=g1a}
N 1000 430 1000 450 {lab=c1a}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l18 sig_type=std_logic lab=c1a}
N 1000 400 1110 400 {lab=vss}
C {devices/lab_pin.sym} 1110 400 2 0 {name=l19 sig_type=std_logic lab=vss}
N 960 400 940 400 {lab=g1a}
N 940 400 940 350 {lab=g1a}
N 940 350 1000 350 {lab=g1a}
T {node diode, 2 units of the 16/4 SD device;
every SD device shares it, ratios by count} 920 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=N12a
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1300 370 1300 350 {lab=a12a}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l20 sig_type=std_logic lab=a12a}
N 1300 430 1300 450 {lab=c1a}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l21 sig_type=std_logic lab=c1a}
N 1300 400 1410 400 {lab=vss}
C {devices/lab_pin.sym} 1410 400 2 0 {name=l22 sig_type=std_logic lab=vss}
N 1260 400 1240 400 {lab=g2a}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l23 sig_type=std_logic lab=g2a}
T {coupling, 2 SD units, drain into the
sign-inversion mirror} 1220 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 650 0 0 {name=S1a
W=12
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1000 620 1000 600 {lab=c1a}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l24 sig_type=std_logic lab=c1a}
N 1000 680 1000 700 {lab=vss}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1000 650 1110 650 {lab=vss}
C {devices/lab_pin.sym} 1110 650 2 0 {name=l26 sig_type=std_logic lab=vss}
N 960 650 940 650 {lab=nc}
C {devices/lab_pin.sym} 940 650 0 0 {name=l27 sig_type=std_logic lab=nc}
T {4 units of the 12/20 sink, damping plus
the diode current, 240 um2 a unit} 920 716 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 650 0 0 {name=C1a model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 1300 620 1300 600 {lab=c1a}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l28 sig_type=std_logic lab=c1a}
N 1300 680 1300 700 {lab=vss}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l29 sig_type=std_logic lab=vss}
T {two 102 x 102 um MIM units, 42 pF} 1240 716 0 0 0.22 0.22 {}
T {sign inversion 2 to 1} 1600 0 0 0 0.5 0.5 {layer=8}
L 4 1600 32 2120 32 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 150 0 0 {name=PA12a
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1680 120 1680 100 {lab=vdd}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 1680 180 1680 200 {lab=a12a}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l31 sig_type=std_logic lab=a12a}
N 1680 150 1790 150 {lab=vdd}
C {devices/lab_pin.sym} 1790 150 2 0 {name=l32 sig_type=std_logic lab=vdd}
N 1640 150 1620 150 {lab=a12a}
N 1620 150 1620 200 {lab=a12a}
N 1620 200 1680 200 {lab=a12a}
T {mirror input, 2 units of pfet_01v8 8/8;
larger would delay the -1 coupling} 1600 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 150 0 0 {name=PB12a
W=8
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1980 120 1980 100 {lab=vdd}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1980 180 1980 200 {lab=b12a}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l34 sig_type=std_logic lab=b12a}
N 1980 150 2090 150 {lab=vdd}
C {devices/lab_pin.sym} 2090 150 2 0 {name=l35 sig_type=std_logic lab=vdd}
N 1940 150 1920 150 {lab=a12a}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l36 sig_type=std_logic lab=a12a}
T {mirror output, 4 units, twice the
coupling current} 1900 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 650 0 0 {name=NC12a
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1680 620 1680 600 {lab=b12a}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l37 sig_type=std_logic lab=b12a}
N 1680 680 1680 700 {lab=vss}
C {devices/lab_pin.sym} 1680 700 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1680 650 1790 650 {lab=vss}
C {devices/lab_pin.sym} 1790 650 2 0 {name=l39 sig_type=std_logic lab=vss}
N 1640 650 1620 650 {lab=b12a}
N 1620 650 1620 600 {lab=b12a}
N 1620 600 1680 600 {lab=b12a}
T {nfet mirror input, 2 units of 8/8} 1600 716 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 650 0 0 {name=ND12a
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1980 620 1980 600 {lab=c1a}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l40 sig_type=std_logic lab=c1a}
N 1980 680 1980 700 {lab=vss}
C {devices/lab_pin.sym} 1980 700 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1980 650 2090 650 {lab=vss}
C {devices/lab_pin.sym} 2090 650 2 0 {name=l42 sig_type=std_logic lab=vss}
N 1940 650 1920 650 {lab=b12a}
C {devices/lab_pin.sym} 1920 650 0 0 {name=l43 sig_type=std_logic lab=b12a}
T {nfet mirror output, 2 units;
net coupling current is negative} 1900 716 0 0 0.22 0.22 {}
T {node 2} 2280 0 0 0 0.5 0.5 {layer=8}
L 4 2280 32 3100 32 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 150 0 0 {name=P2a
W=24
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2360 120 2360 100 {lab=vdd}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 2360 180 2360 200 {lab=g2a}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l45 sig_type=std_logic lab=g2a}
N 2360 150 2470 150 {lab=vdd}
C {devices/lab_pin.sym} 2470 150 2 0 {name=l46 sig_type=std_logic lab=vdd}
N 2320 150 2300 150 {lab=pt}
C {devices/lab_pin.sym} 2300 150 0 0 {name=l47 sig_type=std_logic lab=pt}
T {tuning source, 2 units of the 24/20 pfet,
480 um2 each for matching} 2280 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 400 0 0 {name=D2a
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2360 370 2360 350 {lab=g2a}
C {devices/lab_pin.sym} 2360 350 0 1 {name=l48 sig_type=std_logic lab=g2a}
N 2360 430 2360 450 {lab=c2a}
C {devices/lab_pin.sym} 2360 450 0 1 {name=l49 sig_type=std_logic lab=c2a}
N 2360 400 2470 400 {lab=vss}
C {devices/lab_pin.sym} 2470 400 2 0 {name=l50 sig_type=std_logic lab=vss}
N 2320 400 2300 400 {lab=g2a}
N 2300 400 2300 350 {lab=g2a}
N 2300 350 2360 350 {lab=g2a}
T {node diode, 2 units of the 16/4 SD device;
every SD device shares it, ratios by count} 2280 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 400 0 0 {name=N21a
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2660 370 2660 350 {lab=vdd}
C {devices/lab_pin.sym} 2660 350 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 2660 430 2660 450 {lab=c2a}
C {devices/lab_pin.sym} 2660 450 0 1 {name=l52 sig_type=std_logic lab=c2a}
N 2660 400 2770 400 {lab=vss}
C {devices/lab_pin.sym} 2770 400 2 0 {name=l53 sig_type=std_logic lab=vss}
N 2620 400 2600 400 {lab=g1a}
C {devices/lab_pin.sym} 2600 400 0 0 {name=l54 sig_type=std_logic lab=g1a}
T {coupling, 2 SD units, 1:1 with the node diode} 2580 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 400 0 0 {name=N23a
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2960 370 2960 350 {lab=a23a}
C {devices/lab_pin.sym} 2960 350 0 1 {name=l55 sig_type=std_logic lab=a23a}
N 2960 430 2960 450 {lab=c2a}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l56 sig_type=std_logic lab=c2a}
N 2960 400 3070 400 {lab=vss}
C {devices/lab_pin.sym} 3070 400 2 0 {name=l57 sig_type=std_logic lab=vss}
N 2920 400 2900 400 {lab=g3a}
C {devices/lab_pin.sym} 2900 400 0 0 {name=l58 sig_type=std_logic lab=g3a}
T {coupling, 2 SD units, drain into the
sign-inversion mirror} 2880 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 650 0 0 {name=S2a
W=12
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2360 620 2360 600 {lab=c2a}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l59 sig_type=std_logic lab=c2a}
N 2360 680 2360 700 {lab=vss}
C {devices/lab_pin.sym} 2360 700 0 1 {name=l60 sig_type=std_logic lab=vss}
N 2360 650 2470 650 {lab=vss}
C {devices/lab_pin.sym} 2470 650 2 0 {name=l61 sig_type=std_logic lab=vss}
N 2320 650 2300 650 {lab=nc}
C {devices/lab_pin.sym} 2300 650 0 0 {name=l62 sig_type=std_logic lab=nc}
T {2 units of the 12/20 sink, the diode
current only, lossless node} 2280 716 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 650 0 0 {name=C2La model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 2660 620 2660 600 {lab=c2a}
C {devices/lab_pin.sym} 2660 600 0 1 {name=l63 sig_type=std_logic lab=c2a}
N 2660 680 2660 700 {lab=vss}
C {devices/lab_pin.sym} 2660 700 0 1 {name=l64 sig_type=std_logic lab=vss}
T {half of C2, two 102 x 102 um units} 2600 716 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 650 0 0 {name=C2Ra model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 2960 620 2960 600 {lab=c2a}
C {devices/lab_pin.sym} 2960 600 0 1 {name=l65 sig_type=std_logic lab=c2a}
N 2960 680 2960 700 {lab=vss}
C {devices/lab_pin.sym} 2960 700 0 1 {name=l66 sig_type=std_logic lab=vss}
T {half of C2, two 102 x 102 um units} 2900 716 0 0 0.22 0.22 {}
T {sign inversion 3 to 2} 3260 0 0 0 0.5 0.5 {layer=8}
L 4 3260 32 3780 32 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 150 0 0 {name=PA23a
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3340 120 3340 100 {lab=vdd}
C {devices/lab_pin.sym} 3340 100 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 3340 180 3340 200 {lab=a23a}
C {devices/lab_pin.sym} 3340 200 0 1 {name=l68 sig_type=std_logic lab=a23a}
N 3340 150 3450 150 {lab=vdd}
C {devices/lab_pin.sym} 3450 150 2 0 {name=l69 sig_type=std_logic lab=vdd}
N 3300 150 3280 150 {lab=a23a}
N 3280 150 3280 200 {lab=a23a}
N 3280 200 3340 200 {lab=a23a}
T {mirror input, 2 units of pfet_01v8 8/8;
larger would delay the -1 coupling} 3260 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3620 150 0 0 {name=PB23a
W=8
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3640 120 3640 100 {lab=vdd}
C {devices/lab_pin.sym} 3640 100 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 3640 180 3640 200 {lab=b23a}
C {devices/lab_pin.sym} 3640 200 0 1 {name=l71 sig_type=std_logic lab=b23a}
N 3640 150 3750 150 {lab=vdd}
C {devices/lab_pin.sym} 3750 150 2 0 {name=l72 sig_type=std_logic lab=vdd}
N 3600 150 3580 150 {lab=a23a}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l73 sig_type=std_logic lab=a23a}
T {mirror output, 4 units, twice the
coupling current} 3560 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 650 0 0 {name=NC23a
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3340 620 3340 600 {lab=b23a}
C {devices/lab_pin.sym} 3340 600 0 1 {name=l74 sig_type=std_logic lab=b23a}
N 3340 680 3340 700 {lab=vss}
C {devices/lab_pin.sym} 3340 700 0 1 {name=l75 sig_type=std_logic lab=vss}
N 3340 650 3450 650 {lab=vss}
C {devices/lab_pin.sym} 3450 650 2 0 {name=l76 sig_type=std_logic lab=vss}
N 3300 650 3280 650 {lab=b23a}
N 3280 650 3280 600 {lab=b23a}
N 3280 600 3340 600 {lab=b23a}
T {nfet mirror input, 2 units of 8/8} 3260 716 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 650 0 0 {name=ND23a
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3640 620 3640 600 {lab=c2a}
C {devices/lab_pin.sym} 3640 600 0 1 {name=l77 sig_type=std_logic lab=c2a}
N 3640 680 3640 700 {lab=vss}
C {devices/lab_pin.sym} 3640 700 0 1 {name=l78 sig_type=std_logic lab=vss}
N 3640 650 3750 650 {lab=vss}
C {devices/lab_pin.sym} 3750 650 2 0 {name=l79 sig_type=std_logic lab=vss}
N 3600 650 3580 650 {lab=b23a}
C {devices/lab_pin.sym} 3580 650 0 0 {name=l80 sig_type=std_logic lab=b23a}
T {nfet mirror output, 2 units;
net coupling current is negative} 3560 716 0 0 0.22 0.22 {}
T {node 3} 3940 0 0 0 0.5 0.5 {layer=8}
L 4 3940 32 4460 32 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 150 0 0 {name=P3a
W=24
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4020 120 4020 100 {lab=vdd}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 4020 180 4020 200 {lab=g3a}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l82 sig_type=std_logic lab=g3a}
N 4020 150 4130 150 {lab=vdd}
C {devices/lab_pin.sym} 4130 150 2 0 {name=l83 sig_type=std_logic lab=vdd}
N 3980 150 3960 150 {lab=pt}
C {devices/lab_pin.sym} 3960 150 0 0 {name=l84 sig_type=std_logic lab=pt}
T {tuning source, 2 units of the 24/20 pfet,
480 um2 each for matching (1.5 %/mV on F)} 3940 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=D3a
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4020 370 4020 350 {lab=g3a}
C {devices/lab_pin.sym} 4020 350 0 1 {name=l85 sig_type=std_logic lab=g3a}
N 4020 430 4020 450 {lab=c3a}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l86 sig_type=std_logic lab=c3a}
N 4020 400 4130 400 {lab=vss}
C {devices/lab_pin.sym} 4130 400 2 0 {name=l87 sig_type=std_logic lab=vss}
N 3980 400 3960 400 {lab=g3a}
N 3960 400 3960 350 {lab=g3a}
N 3960 350 4020 350 {lab=g3a}
T {node diode, 2 units of the 16/4 SD device;
every SD device shares it, ratios by count} 3940 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=N32a
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4320 370 4320 350 {lab=vdd}
C {devices/lab_pin.sym} 4320 350 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 4320 430 4320 450 {lab=c3a}
C {devices/lab_pin.sym} 4320 450 0 1 {name=l89 sig_type=std_logic lab=c3a}
N 4320 400 4430 400 {lab=vss}
C {devices/lab_pin.sym} 4430 400 2 0 {name=l90 sig_type=std_logic lab=vss}
N 4280 400 4260 400 {lab=g2a}
C {devices/lab_pin.sym} 4260 400 0 0 {name=l91 sig_type=std_logic lab=g2a}
T {coupling, 2 SD units, 1:1 with the node diode} 4240 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 650 0 0 {name=S3a
W=12
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4020 620 4020 600 {lab=c3a}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l92 sig_type=std_logic lab=c3a}
N 4020 680 4020 700 {lab=vss}
C {devices/lab_pin.sym} 4020 700 0 1 {name=l93 sig_type=std_logic lab=vss}
N 4020 650 4130 650 {lab=vss}
C {devices/lab_pin.sym} 4130 650 2 0 {name=l94 sig_type=std_logic lab=vss}
N 3980 650 3960 650 {lab=nc}
C {devices/lab_pin.sym} 3960 650 0 0 {name=l95 sig_type=std_logic lab=nc}
T {4 units of the 12/20 sink, damping plus
the diode current, 240 um2 a unit} 3940 716 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 650 0 0 {name=C3a model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 4320 620 4320 600 {lab=c3a}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l96 sig_type=std_logic lab=c3a}
N 4320 680 4320 700 {lab=vss}
C {devices/lab_pin.sym} 4320 700 0 1 {name=l97 sig_type=std_logic lab=vss}
T {two 102 x 102 um MIM units, 42 pF} 4260 716 0 0 0.22 0.22 {}
T {half B} -40 970 0 0 0.8 0.8 {layer=8}
T {input pair and expander} -60 1100 0 0 0.5 0.5 {layer=8}
L 4 -60 1132 760 1132 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MINb
W=16
L=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 1470 20 1450 {lab=inb}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l98 sig_type=std_logic lab=inb}
N 20 1530 20 1550 {lab=lref}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l99 sig_type=std_logic lab=lref}
N 20 1500 130 1500 {lab=vss}
C {devices/lab_pin.sym} 130 1500 2 0 {name=l100 sig_type=std_logic lab=vss}
N -20 1500 -40 1500 {lab=lb}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l101 sig_type=std_logic lab=lb}
T {compressor, 16 units of the 16/4 SD device,
weak inversion up to the 3 uA crest} -60 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=N1INb
W=16
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 1470 320 1450 {lab=vdd}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 320 1530 320 1550 {lab=c1b}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l103 sig_type=std_logic lab=c1b}
N 320 1500 430 1500 {lab=vss}
C {devices/lab_pin.sym} 430 1500 2 0 {name=l104 sig_type=std_logic lab=vss}
N 280 1500 260 1500 {lab=lb}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l105 sig_type=std_logic lab=lb}
T {input coupling, 4 SD units, 4:16 with the
compressor, sets the ladder input gain of 2} 240 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=Eb
W=16
L=4
nf=1
mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 1470 620 1450 {lab=outb}
C {devices/lab_pin.sym} 620 1450 0 1 {name=l106 sig_type=std_logic lab=outb}
N 620 1530 620 1550 {lab=lref}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l107 sig_type=std_logic lab=lref}
N 620 1500 730 1500 {lab=vss}
C {devices/lab_pin.sym} 730 1500 2 0 {name=l108 sig_type=std_logic lab=vss}
N 580 1500 560 1500 {lab=g3b}
C {devices/lab_pin.sym} 560 1500 0 0 {name=l109 sig_type=std_logic lab=g3b}
T {expander, 14 SD units; 14:2 with the node-3
diode trims the half's gain to unity} 540 1566 0 0 0.22 0.22 {}
T {node 1} 920 1100 0 0 0.5 0.5 {layer=8}
L 4 920 1132 1440 1132 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1250 0 0 {name=P1b
W=24
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1000 1220 1000 1200 {lab=vdd}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l110 sig_type=std_logic lab=vdd}
N 1000 1280 1000 1300 {lab=g1b}
C {devices/lab_pin.sym} 1000 1300 0 1 {name=l111 sig_type=std_logic lab=g1b}
N 1000 1250 1110 1250 {lab=vdd}
C {devices/lab_pin.sym} 1110 1250 2 0 {name=l112 sig_type=std_logic lab=vdd}
N 960 1250 940 1250 {lab=pt}
C {devices/lab_pin.sym} 940 1250 0 0 {name=l113 sig_type=std_logic lab=pt}
T {tuning source, 2 units of the 24/20 pfet,
480 um2 each for matching (1.5 %/mV on F)} 920 1316 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1500 0 0 {name=D1b
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1000 1470 1000 1450 {lab=g1b}
C {devices/lab_pin.sym} 1000 1450 0 1 {name=l114 sig_type=std_logic lab=g1b}
N 1000 1530 1000 1550 {lab=c1b}
C {devices/lab_pin.sym} 1000 1550 0 1 {name=l115 sig_type=std_logic lab=c1b}
N 1000 1500 1110 1500 {lab=vss}
C {devices/lab_pin.sym} 1110 1500 2 0 {name=l116 sig_type=std_logic lab=vss}
N 960 1500 940 1500 {lab=g1b}
N 940 1500 940 1450 {lab=g1b}
N 940 1450 1000 1450 {lab=g1b}
T {node diode, 2 units of the 16/4 SD device;
every SD device shares it, ratios by count} 920 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1500 0 0 {name=N12b
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1300 1470 1300 1450 {lab=a12b}
C {devices/lab_pin.sym} 1300 1450 0 1 {name=l117 sig_type=std_logic lab=a12b}
N 1300 1530 1300 1550 {lab=c1b}
C {devices/lab_pin.sym} 1300 1550 0 1 {name=l118 sig_type=std_logic lab=c1b}
N 1300 1500 1410 1500 {lab=vss}
C {devices/lab_pin.sym} 1410 1500 2 0 {name=l119 sig_type=std_logic lab=vss}
N 1260 1500 1240 1500 {lab=g2b}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l120 sig_type=std_logic lab=g2b}
T {coupling, 2 SD units, drain into the
sign-inversion mirror} 1220 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1750 0 0 {name=S1b
W=12
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1000 1720 1000 1700 {lab=c1b}
C {devices/lab_pin.sym} 1000 1700 0 1 {name=l121 sig_type=std_logic lab=c1b}
N 1000 1780 1000 1800 {lab=vss}
C {devices/lab_pin.sym} 1000 1800 0 1 {name=l122 sig_type=std_logic lab=vss}
N 1000 1750 1110 1750 {lab=vss}
C {devices/lab_pin.sym} 1110 1750 2 0 {name=l123 sig_type=std_logic lab=vss}
N 960 1750 940 1750 {lab=nc}
C {devices/lab_pin.sym} 940 1750 0 0 {name=l124 sig_type=std_logic lab=nc}
T {4 units of the 12/20 sink, damping plus
the diode current, 240 um2 a unit} 920 1816 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1750 0 0 {name=C1b model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 1300 1720 1300 1700 {lab=c1b}
C {devices/lab_pin.sym} 1300 1700 0 1 {name=l125 sig_type=std_logic lab=c1b}
N 1300 1780 1300 1800 {lab=vss}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l126 sig_type=std_logic lab=vss}
T {two 102 x 102 um MIM units, 42 pF} 1240 1816 0 0 0.22 0.22 {}
T {sign inversion 2 to 1} 1600 1100 0 0 0.5 0.5 {layer=8}
L 4 1600 1132 2120 1132 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1250 0 0 {name=PA12b
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1680 1220 1680 1200 {lab=vdd}
C {devices/lab_pin.sym} 1680 1200 0 1 {name=l127 sig_type=std_logic lab=vdd}
N 1680 1280 1680 1300 {lab=a12b}
C {devices/lab_pin.sym} 1680 1300 0 1 {name=l128 sig_type=std_logic lab=a12b}
N 1680 1250 1790 1250 {lab=vdd}
C {devices/lab_pin.sym} 1790 1250 2 0 {name=l129 sig_type=std_logic lab=vdd}
N 1640 1250 1620 1250 {lab=a12b}
N 1620 1250 1620 1300 {lab=a12b}
N 1620 1300 1680 1300 {lab=a12b}
T {mirror input, 2 units of pfet_01v8 8/8;
larger would delay the -1 coupling} 1600 1316 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1250 0 0 {name=PB12b
W=8
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1980 1220 1980 1200 {lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l130 sig_type=std_logic lab=vdd}
N 1980 1280 1980 1300 {lab=b12b}
C {devices/lab_pin.sym} 1980 1300 0 1 {name=l131 sig_type=std_logic lab=b12b}
N 1980 1250 2090 1250 {lab=vdd}
C {devices/lab_pin.sym} 2090 1250 2 0 {name=l132 sig_type=std_logic lab=vdd}
N 1940 1250 1920 1250 {lab=a12b}
C {devices/lab_pin.sym} 1920 1250 0 0 {name=l133 sig_type=std_logic lab=a12b}
T {mirror output, 4 units, twice the
coupling current} 1900 1316 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1750 0 0 {name=NC12b
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1680 1720 1680 1700 {lab=b12b}
C {devices/lab_pin.sym} 1680 1700 0 1 {name=l134 sig_type=std_logic lab=b12b}
N 1680 1780 1680 1800 {lab=vss}
C {devices/lab_pin.sym} 1680 1800 0 1 {name=l135 sig_type=std_logic lab=vss}
N 1680 1750 1790 1750 {lab=vss}
C {devices/lab_pin.sym} 1790 1750 2 0 {name=l136 sig_type=std_logic lab=vss}
N 1640 1750 1620 1750 {lab=b12b}
N 1620 1750 1620 1700 {lab=b12b}
N 1620 1700 1680 1700 {lab=b12b}
T {nfet mirror input, 2 units of 8/8} 1600 1816 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1750 0 0 {name=ND12b
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1980 1720 1980 1700 {lab=c1b}
C {devices/lab_pin.sym} 1980 1700 0 1 {name=l137 sig_type=std_logic lab=c1b}
N 1980 1780 1980 1800 {lab=vss}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l138 sig_type=std_logic lab=vss}
N 1980 1750 2090 1750 {lab=vss}
C {devices/lab_pin.sym} 2090 1750 2 0 {name=l139 sig_type=std_logic lab=vss}
N 1940 1750 1920 1750 {lab=b12b}
C {devices/lab_pin.sym} 1920 1750 0 0 {name=l140 sig_type=std_logic lab=b12b}
T {nfet mirror output, 2 units;
net coupling current is negative} 1900 1816 0 0 0.22 0.22 {}
T {node 2} 2280 1100 0 0 0.5 0.5 {layer=8}
L 4 2280 1132 3100 1132 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1250 0 0 {name=P2b
W=24
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2360 1220 2360 1200 {lab=vdd}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=l141 sig_type=std_logic lab=vdd}
N 2360 1280 2360 1300 {lab=g2b}
C {devices/lab_pin.sym} 2360 1300 0 1 {name=l142 sig_type=std_logic lab=g2b}
N 2360 1250 2470 1250 {lab=vdd}
C {devices/lab_pin.sym} 2470 1250 2 0 {name=l143 sig_type=std_logic lab=vdd}
N 2320 1250 2300 1250 {lab=pt}
C {devices/lab_pin.sym} 2300 1250 0 0 {name=l144 sig_type=std_logic lab=pt}
T {tuning source, 2 units of the 24/20 pfet,
480 um2 each for matching} 2280 1316 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1500 0 0 {name=D2b
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2360 1470 2360 1450 {lab=g2b}
C {devices/lab_pin.sym} 2360 1450 0 1 {name=l145 sig_type=std_logic lab=g2b}
N 2360 1530 2360 1550 {lab=c2b}
C {devices/lab_pin.sym} 2360 1550 0 1 {name=l146 sig_type=std_logic lab=c2b}
N 2360 1500 2470 1500 {lab=vss}
C {devices/lab_pin.sym} 2470 1500 2 0 {name=l147 sig_type=std_logic lab=vss}
N 2320 1500 2300 1500 {lab=g2b}
N 2300 1500 2300 1450 {lab=g2b}
N 2300 1450 2360 1450 {lab=g2b}
T {node diode, 2 units of the 16/4 SD device;
every SD device shares it, ratios by count} 2280 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1500 0 0 {name=N21b
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2660 1470 2660 1450 {lab=vdd}
C {devices/lab_pin.sym} 2660 1450 0 1 {name=l148 sig_type=std_logic lab=vdd}
N 2660 1530 2660 1550 {lab=c2b}
C {devices/lab_pin.sym} 2660 1550 0 1 {name=l149 sig_type=std_logic lab=c2b}
N 2660 1500 2770 1500 {lab=vss}
C {devices/lab_pin.sym} 2770 1500 2 0 {name=l150 sig_type=std_logic lab=vss}
N 2620 1500 2600 1500 {lab=g1b}
C {devices/lab_pin.sym} 2600 1500 0 0 {name=l151 sig_type=std_logic lab=g1b}
T {coupling, 2 SD units, 1:1 with the node diode} 2580 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1500 0 0 {name=N23b
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2960 1470 2960 1450 {lab=a23b}
C {devices/lab_pin.sym} 2960 1450 0 1 {name=l152 sig_type=std_logic lab=a23b}
N 2960 1530 2960 1550 {lab=c2b}
C {devices/lab_pin.sym} 2960 1550 0 1 {name=l153 sig_type=std_logic lab=c2b}
N 2960 1500 3070 1500 {lab=vss}
C {devices/lab_pin.sym} 3070 1500 2 0 {name=l154 sig_type=std_logic lab=vss}
N 2920 1500 2900 1500 {lab=g3b}
C {devices/lab_pin.sym} 2900 1500 0 0 {name=l155 sig_type=std_logic lab=g3b}
T {coupling, 2 SD units, drain into the
sign-inversion mirror} 2880 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1750 0 0 {name=S2b
W=12
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2360 1720 2360 1700 {lab=c2b}
C {devices/lab_pin.sym} 2360 1700 0 1 {name=l156 sig_type=std_logic lab=c2b}
N 2360 1780 2360 1800 {lab=vss}
C {devices/lab_pin.sym} 2360 1800 0 1 {name=l157 sig_type=std_logic lab=vss}
N 2360 1750 2470 1750 {lab=vss}
C {devices/lab_pin.sym} 2470 1750 2 0 {name=l158 sig_type=std_logic lab=vss}
N 2320 1750 2300 1750 {lab=nc}
C {devices/lab_pin.sym} 2300 1750 0 0 {name=l159 sig_type=std_logic lab=nc}
T {2 units of the 12/20 sink, the diode
current only, lossless node} 2280 1816 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 1750 0 0 {name=C2Lb model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 2660 1720 2660 1700 {lab=c2b}
C {devices/lab_pin.sym} 2660 1700 0 1 {name=l160 sig_type=std_logic lab=c2b}
N 2660 1780 2660 1800 {lab=vss}
C {devices/lab_pin.sym} 2660 1800 0 1 {name=l161 sig_type=std_logic lab=vss}
T {half of C2, two 102 x 102 um units} 2600 1816 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 1750 0 0 {name=C2Rb model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 2960 1720 2960 1700 {lab=c2b}
C {devices/lab_pin.sym} 2960 1700 0 1 {name=l162 sig_type=std_logic lab=c2b}
N 2960 1780 2960 1800 {lab=vss}
C {devices/lab_pin.sym} 2960 1800 0 1 {name=l163 sig_type=std_logic lab=vss}
T {half of C2, two 102 x 102 um units} 2900 1816 0 0 0.22 0.22 {}
T {sign inversion 3 to 2} 3260 1100 0 0 0.5 0.5 {layer=8}
L 4 3260 1132 3780 1132 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 1250 0 0 {name=PA23b
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3340 1220 3340 1200 {lab=vdd}
C {devices/lab_pin.sym} 3340 1200 0 1 {name=l164 sig_type=std_logic lab=vdd}
N 3340 1280 3340 1300 {lab=a23b}
C {devices/lab_pin.sym} 3340 1300 0 1 {name=l165 sig_type=std_logic lab=a23b}
N 3340 1250 3450 1250 {lab=vdd}
C {devices/lab_pin.sym} 3450 1250 2 0 {name=l166 sig_type=std_logic lab=vdd}
N 3300 1250 3280 1250 {lab=a23b}
N 3280 1250 3280 1300 {lab=a23b}
N 3280 1300 3340 1300 {lab=a23b}
T {mirror input, 2 units of pfet_01v8 8/8;
larger would delay the -1 coupling} 3260 1316 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 3620 1250 0 0 {name=PB23b
W=8
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3640 1220 3640 1200 {lab=vdd}
C {devices/lab_pin.sym} 3640 1200 0 1 {name=l167 sig_type=std_logic lab=vdd}
N 3640 1280 3640 1300 {lab=b23b}
C {devices/lab_pin.sym} 3640 1300 0 1 {name=l168 sig_type=std_logic lab=b23b}
N 3640 1250 3750 1250 {lab=vdd}
C {devices/lab_pin.sym} 3750 1250 2 0 {name=l169 sig_type=std_logic lab=vdd}
N 3600 1250 3580 1250 {lab=a23b}
C {devices/lab_pin.sym} 3580 1250 0 0 {name=l170 sig_type=std_logic lab=a23b}
T {mirror output, 4 units, twice the
coupling current} 3560 1316 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 1750 0 0 {name=NC23b
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3340 1720 3340 1700 {lab=b23b}
C {devices/lab_pin.sym} 3340 1700 0 1 {name=l171 sig_type=std_logic lab=b23b}
N 3340 1780 3340 1800 {lab=vss}
C {devices/lab_pin.sym} 3340 1800 0 1 {name=l172 sig_type=std_logic lab=vss}
N 3340 1750 3450 1750 {lab=vss}
C {devices/lab_pin.sym} 3450 1750 2 0 {name=l173 sig_type=std_logic lab=vss}
N 3300 1750 3280 1750 {lab=b23b}
N 3280 1750 3280 1700 {lab=b23b}
N 3280 1700 3340 1700 {lab=b23b}
T {nfet mirror input, 2 units of 8/8} 3260 1816 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1750 0 0 {name=ND23b
W=8
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3640 1720 3640 1700 {lab=c2b}
C {devices/lab_pin.sym} 3640 1700 0 1 {name=l174 sig_type=std_logic lab=c2b}
N 3640 1780 3640 1800 {lab=vss}
C {devices/lab_pin.sym} 3640 1800 0 1 {name=l175 sig_type=std_logic lab=vss}
N 3640 1750 3750 1750 {lab=vss}
C {devices/lab_pin.sym} 3750 1750 2 0 {name=l176 sig_type=std_logic lab=vss}
N 3600 1750 3580 1750 {lab=b23b}
C {devices/lab_pin.sym} 3580 1750 0 0 {name=l177 sig_type=std_logic lab=b23b}
T {nfet mirror output, 2 units;
net coupling current is negative} 3560 1816 0 0 0.22 0.22 {}
T {node 3} 3940 1100 0 0 0.5 0.5 {layer=8}
L 4 3940 1132 4460 1132 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1250 0 0 {name=P3b
W=24
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4020 1220 4020 1200 {lab=vdd}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l178 sig_type=std_logic lab=vdd}
N 4020 1280 4020 1300 {lab=g3b}
C {devices/lab_pin.sym} 4020 1300 0 1 {name=l179 sig_type=std_logic lab=g3b}
N 4020 1250 4130 1250 {lab=vdd}
C {devices/lab_pin.sym} 4130 1250 2 0 {name=l180 sig_type=std_logic lab=vdd}
N 3980 1250 3960 1250 {lab=pt}
C {devices/lab_pin.sym} 3960 1250 0 0 {name=l181 sig_type=std_logic lab=pt}
T {tuning source, 2 units of the 24/20 pfet,
480 um2 each for matching (1.5 %/mV on F)} 3940 1316 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1500 0 0 {name=D3b
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4020 1470 4020 1450 {lab=g3b}
C {devices/lab_pin.sym} 4020 1450 0 1 {name=l182 sig_type=std_logic lab=g3b}
N 4020 1530 4020 1550 {lab=c3b}
C {devices/lab_pin.sym} 4020 1550 0 1 {name=l183 sig_type=std_logic lab=c3b}
N 4020 1500 4130 1500 {lab=vss}
C {devices/lab_pin.sym} 4130 1500 2 0 {name=l184 sig_type=std_logic lab=vss}
N 3980 1500 3960 1500 {lab=g3b}
N 3960 1500 3960 1450 {lab=g3b}
N 3960 1450 4020 1450 {lab=g3b}
T {node diode, 2 units of the 16/4 SD device;
every SD device shares it, ratios by count} 3940 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1500 0 0 {name=N32b
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4320 1470 4320 1450 {lab=vdd}
C {devices/lab_pin.sym} 4320 1450 0 1 {name=l185 sig_type=std_logic lab=vdd}
N 4320 1530 4320 1550 {lab=c3b}
C {devices/lab_pin.sym} 4320 1550 0 1 {name=l186 sig_type=std_logic lab=c3b}
N 4320 1500 4430 1500 {lab=vss}
C {devices/lab_pin.sym} 4430 1500 2 0 {name=l187 sig_type=std_logic lab=vss}
N 4280 1500 4260 1500 {lab=g2b}
C {devices/lab_pin.sym} 4260 1500 0 0 {name=l188 sig_type=std_logic lab=g2b}
T {coupling, 2 SD units, 1:1 with the node diode} 4240 1566 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1750 0 0 {name=S3b
W=12
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4020 1720 4020 1700 {lab=c3b}
C {devices/lab_pin.sym} 4020 1700 0 1 {name=l189 sig_type=std_logic lab=c3b}
N 4020 1780 4020 1800 {lab=vss}
C {devices/lab_pin.sym} 4020 1800 0 1 {name=l190 sig_type=std_logic lab=vss}
N 4020 1750 4130 1750 {lab=vss}
C {devices/lab_pin.sym} 4130 1750 2 0 {name=l191 sig_type=std_logic lab=vss}
N 3980 1750 3960 1750 {lab=nc}
C {devices/lab_pin.sym} 3960 1750 0 0 {name=l192 sig_type=std_logic lab=nc}
T {4 units of the 12/20 sink, damping plus
the diode current, 240 um2 a unit} 3940 1816 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 1750 0 0 {name=C3b model=cap_mim_m3_1 W=102 L=102 MF=2 spiceprefix=X}
N 4320 1720 4320 1700 {lab=c3b}
C {devices/lab_pin.sym} 4320 1700 0 1 {name=l193 sig_type=std_logic lab=c3b}
N 4320 1780 4320 1800 {lab=vss}
C {devices/lab_pin.sym} 4320 1800 0 1 {name=l194 sig_type=std_logic lab=vss}
T {two 102 x 102 um MIM units, 42 pF} 4260 1816 0 0 0.22 0.22 {}
T {reference node sink} -760 600 0 0 0.5 0.5 {layer=8}
L 4 -760 632 -240 632 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 1250 0 0 {name=R2
W=20
L=0.5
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
N -680 1220 -680 1200 {lab=lref}
C {devices/lab_pin.sym} -680 1200 0 1 {name=l203 sig_type=std_logic lab=lref}
N -680 1280 -680 1300 {lab=vss}
C {devices/lab_pin.sym} -680 1300 0 1 {name=l204 sig_type=std_logic lab=vss}
N -680 1250 -570 1250 {lab=vss}
C {devices/lab_pin.sym} -570 1250 2 0 {name=l205 sig_type=std_logic lab=vss}
N -720 1250 -740 1250 {lab=vrs}
C {devices/lab_pin.sym} -740 1250 0 0 {name=l206 sig_type=std_logic lab=vrs}
T {follower sink, takes all compressor and
expander current, gate from the tuning cell} -760 1316 0 0 0.22 0.22 {}
T {core tuning line} -1260 0 0 0 0.5 0.5 {layer=8}
L 4 -1260 32 -900 32 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 150 0 0 {name=PT
W=24
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -1180 120 -1180 100 {lab=vdd}
C {devices/lab_pin.sym} -1180 100 0 1 {name=lPTt sig_type=std_logic lab=vdd}
N -1180 180 -1180 200 {lab=pt}
C {devices/lab_pin.sym} -1180 200 0 1 {name=lPTb sig_type=std_logic lab=pt}
N -1180 150 -1070 150 {lab=vdd}
C {devices/lab_pin.sym} -1070 150 2 0 {name=lPTw sig_type=std_logic lab=vdd}
N -1220 150 -1240 150 {lab=pt}
C {devices/lab_pin.sym} -1240 150 0 0 {name=lPTg sig_type=std_logic lab=pt}
T {diode of the node sources,
2 units of the 24/20 pfet} -1260 216 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 400 0 0 {name=ST
W=12
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -1180 370 -1180 350 {lab=ptr}
C {devices/lab_pin.sym} -1180 350 0 1 {name=lSTt sig_type=std_logic lab=ptr}
N -1180 430 -1180 450 {lab=vss}
C {devices/lab_pin.sym} -1180 450 0 1 {name=lSTb sig_type=std_logic lab=vss}
N -1180 400 -1070 400 {lab=vss}
C {devices/lab_pin.sym} -1070 400 2 0 {name=lSTw sig_type=std_logic lab=vss}
N -1220 400 -1240 400 {lab=nc}
C {devices/lab_pin.sym} -1240 400 0 0 {name=lSTg sig_type=std_logic lab=nc}
T {2 sink units set the tuning
current of every node} -1260 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 400 0 0 {name=SR
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -880 370 -880 350 {lab=pt}
C {devices/lab_pin.sym} -880 350 0 1 {name=lSRt sig_type=std_logic lab=pt}
N -880 430 -880 450 {lab=ptr}
C {devices/lab_pin.sym} -880 450 0 1 {name=lSRb sig_type=std_logic lab=ptr}
N -880 400 -770 400 {lab=vss}
C {devices/lab_pin.sym} -770 400 2 0 {name=lSRw sig_type=std_logic lab=vss}
N -920 400 -940 400 {lab=vrr}
C {devices/lab_pin.sym} -940 400 0 0 {name=lSRg sig_type=std_logic lab=vrr}
T {cascode from vrr, 2 SD units, holds the
sink's drain near the level of the nodes} -960 466 0 0 0.22 0.22 {}
