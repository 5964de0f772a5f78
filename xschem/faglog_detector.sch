v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -520 1360 -520 {}
T {faglog_detector.sch} -40 -510 0 0 0.5 0.5 {}
T {Full-wave current peak detector with floor} -40 -475 0 0 0.35 0.35 {}
L 4 -40 -440 1360 -440 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=cpa}
C {devices/ipin.sym} 0 -310 0 0 {name=p4 lab=cpb}
C {devices/ipin.sym} 0 -280 0 0 {name=p5 lab=cla}
C {devices/ipin.sym} 0 -250 0 0 {name=p6 lab=clb}
C {devices/opin.sym} 0 -220 0 0 {name=p7 lab=det}
C {devices/opin.sym} 0 -190 0 0 {name=p8 lab=hold}
C {devices/ipin.sym} 0 -160 0 0 {name=p9 lab=holdg}
C {devices/ipin.sym} 0 -130 0 0 {name=p10 lab=nb}
C {devices/ipin.sym} 0 -100 0 0 {name=p11 lab=pb}
C {devices/ipin.sym} 0 -70 0 0 {name=p12 lab=rdy}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPA
W=8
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
N 220 30 220 60 {lab=cpa}
C {devices/lab_pin.sym} 220 60 0 1 {name=l1 sig_type=std_logic lab=cpa}
N 180 0 140 0 {lab=cpa}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=cpa}
N 220 -30 220 -60 {lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 220 0 300 0 {lab=vdd}
C {devices/lab_pin.sym} 300 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt keeps cpa high at 2 uA, long for matching} 100 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MPA1
W=8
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
N 640 30 640 60 {lab=cmpa}
C {devices/lab_pin.sym} 640 60 0 1 {name=l5 sig_type=std_logic lab=cmpa}
N 600 0 560 0 {lab=cpa}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 sig_type=std_logic lab=cpa}
N 640 -30 640 -60 {lab=vdd}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 640 0 720 0 {lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same as MPA, iA into comparator A} 520 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPA2
W=8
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
N 1060 30 1060 60 {lab=suma}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l9 sig_type=std_logic lab=suma}
N 1020 0 980 0 {lab=cpa}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=cpa}
N 1060 -30 1060 -60 {lab=vdd}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 1060 0 1140 0 {lab=vdd}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {same as MPA, iA into sink diode A} 940 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=MPB
W=8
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
N 1480 30 1480 60 {lab=cpb}
C {devices/lab_pin.sym} 1480 60 0 1 {name=l13 sig_type=std_logic lab=cpb}
N 1440 0 1400 0 {lab=cpb}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l14 sig_type=std_logic lab=cpb}
N 1480 -30 1480 -60 {lab=vdd}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1480 0 1560 0 {lab=vdd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt keeps cpb high at 2 uA, long for matching} 1360 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=MPB1
W=8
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
N 1900 30 1900 60 {lab=cmpb}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l17 sig_type=std_logic lab=cmpb}
N 1860 0 1820 0 {lab=cpb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l18 sig_type=std_logic lab=cpb}
N 1900 -30 1900 -60 {lab=vdd}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1900 0 1980 0 {lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {same as MPB, iB into comparator B} 1780 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=MPB2
W=8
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
N 2320 30 2320 60 {lab=sumb}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l21 sig_type=std_logic lab=sumb}
N 2280 0 2240 0 {lab=cpb}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l22 sig_type=std_logic lab=cpb}
N 2320 -30 2320 -60 {lab=vdd}
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 2320 0 2400 0 {lab=vdd}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {same as MPB, iB into sink diode B} 2200 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=MCA
W=8
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 290 220 320 {lab=cla}
C {devices/lab_pin.sym} 220 320 0 1 {name=l25 sig_type=std_logic lab=cla}
N 180 260 140 260 {lab=cla}
C {devices/lab_pin.sym} 140 260 0 0 {name=l26 sig_type=std_logic lab=cla}
N 220 230 220 200 {lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 220 260 300 260 {lab=vdd}
C {devices/lab_pin.sym} 300 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4 units, wide so cla stays high at 300 nA} 100 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 260 0 0 {name=MCA1
W=8
L=4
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
N 640 290 640 320 {lab=cmpb}
C {devices/lab_pin.sym} 640 320 0 1 {name=l29 sig_type=std_logic lab=cmpb}
N 600 260 560 260 {lab=cla}
C {devices/lab_pin.sym} 560 260 0 0 {name=l30 sig_type=std_logic lab=cla}
N 640 230 640 200 {lab=vdd}
C {devices/lab_pin.sym} 640 200 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 640 260 720 260 {lab=vdd}
C {devices/lab_pin.sym} 720 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1 unit, cla/4 counts for side B} 520 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MCA2
W=8
L=4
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
N 1060 290 1060 320 {lab=sumb}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l33 sig_type=std_logic lab=sumb}
N 1020 260 980 260 {lab=cla}
C {devices/lab_pin.sym} 980 260 0 0 {name=l34 sig_type=std_logic lab=cla}
N 1060 230 1060 200 {lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1060 260 1140 260 {lab=vdd}
C {devices/lab_pin.sym} 1140 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 unit, cla/4 into sink diode B} 940 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 260 0 0 {name=MCB
W=8
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1480 290 1480 320 {lab=clb}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l37 sig_type=std_logic lab=clb}
N 1440 260 1400 260 {lab=clb}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l38 sig_type=std_logic lab=clb}
N 1480 230 1480 200 {lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1480 260 1560 260 {lab=vdd}
C {devices/lab_pin.sym} 1560 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {4 units, wide so clb stays high at 300 nA} 1360 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 260 0 0 {name=MCB1
W=8
L=4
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
N 1900 290 1900 320 {lab=cmpa}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l41 sig_type=std_logic lab=cmpa}
N 1860 260 1820 260 {lab=clb}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l42 sig_type=std_logic lab=clb}
N 1900 230 1900 200 {lab=vdd}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1900 260 1980 260 {lab=vdd}
C {devices/lab_pin.sym} 1980 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 unit, clb/4 counts for side A} 1780 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 260 0 0 {name=MCB2
W=8
L=4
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
N 2320 290 2320 320 {lab=suma}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l45 sig_type=std_logic lab=suma}
N 2280 260 2240 260 {lab=clb}
C {devices/lab_pin.sym} 2240 260 0 0 {name=l46 sig_type=std_logic lab=clb}
N 2320 230 2320 200 {lab=vdd}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 2320 260 2400 260 {lab=vdd}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 unit, clb/4 into sink diode A} 2200 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNA
W=4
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
N 220 490 220 460 {lab=suma}
C {devices/lab_pin.sym} 220 460 0 1 {name=l49 sig_type=std_logic lab=suma}
N 180 520 140 520 {lab=suma}
C {devices/lab_pin.sym} 140 520 0 0 {name=l50 sig_type=std_logic lab=suma}
N 220 550 220 580 {lab=vss}
C {devices/lab_pin.sym} 220 580 0 1 {name=l51 sig_type=std_logic lab=vss}
N 220 520 300 520 {lab=vss}
C {devices/lab_pin.sym} 300 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {long for matching, sinks iA + clb/4} 100 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MNA1
W=4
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
N 640 490 640 460 {lab=cmpb}
C {devices/lab_pin.sym} 640 460 0 1 {name=l53 sig_type=std_logic lab=cmpb}
N 600 520 560 520 {lab=suma}
C {devices/lab_pin.sym} 560 520 0 0 {name=l54 sig_type=std_logic lab=suma}
N 640 550 640 580 {lab=vss}
C {devices/lab_pin.sym} 640 580 0 1 {name=l55 sig_type=std_logic lab=vss}
N 640 520 720 520 {lab=vss}
C {devices/lab_pin.sym} 720 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {same as MNA, side A sunk at comparator B} 520 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MNB
W=4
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
N 1060 490 1060 460 {lab=sumb}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l57 sig_type=std_logic lab=sumb}
N 1020 520 980 520 {lab=sumb}
C {devices/lab_pin.sym} 980 520 0 0 {name=l58 sig_type=std_logic lab=sumb}
N 1060 550 1060 580 {lab=vss}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l59 sig_type=std_logic lab=vss}
N 1060 520 1140 520 {lab=vss}
C {devices/lab_pin.sym} 1140 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {long for matching, sinks iB + cla/4} 940 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=MNB1
W=4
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
N 1480 490 1480 460 {lab=cmpa}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l61 sig_type=std_logic lab=cmpa}
N 1440 520 1400 520 {lab=sumb}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l62 sig_type=std_logic lab=sumb}
N 1480 550 1480 580 {lab=vss}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1480 520 1560 520 {lab=vss}
C {devices/lab_pin.sym} 1560 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same as MNB, side B sunk at comparator A} 1360 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=MFA
W=0.42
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
N 1900 490 1900 460 {lab=vdd}
C {devices/lab_pin.sym} 1900 460 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 1860 520 1820 520 {lab=cmpa}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l66 sig_type=std_logic lab=cmpa}
N 1900 550 1900 580 {lab=hold}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l67 sig_type=std_logic lab=hold}
N 1900 520 1980 520 {lab=vss}
C {devices/lab_pin.sym} 1980 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum width, small junction on hold} 1780 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 520 0 0 {name=MFB
W=0.42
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
N 2320 490 2320 460 {lab=vdd}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 2280 520 2240 520 {lab=cmpb}
C {devices/lab_pin.sym} 2240 520 0 0 {name=l70 sig_type=std_logic lab=cmpb}
N 2320 550 2320 580 {lab=hold}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l71 sig_type=std_logic lab=hold}
N 2320 520 2400 520 {lab=vss}
C {devices/lab_pin.sym} 2400 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum width, small junction on hold} 2200 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 520 0 0 {name=MFF
W=0.42
L=4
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
N 2740 490 2740 460 {lab=cmpf}
C {devices/lab_pin.sym} 2740 460 0 1 {name=l73 sig_type=std_logic lab=cmpf}
N 2700 520 2660 520 {lab=cmpf}
C {devices/lab_pin.sym} 2660 520 0 0 {name=l74 sig_type=std_logic lab=cmpf}
N 2740 550 2740 580 {lab=hold}
C {devices/lab_pin.sym} 2740 580 0 1 {name=l75 sig_type=std_logic lab=hold}
N 2740 520 2820 520 {lab=vss}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l76 sig_type=std_logic lab=vss}
T {diode passes only the floor deficit, long for low reverse leakage} 2620 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MHAT
W=16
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
N 220 750 220 720 {lab=cmpa}
C {devices/lab_pin.sym} 220 720 0 1 {name=l77 sig_type=std_logic lab=cmpa}
N 180 780 140 780 {lab=holdg}
C {devices/lab_pin.sym} 140 780 0 0 {name=l78 sig_type=std_logic lab=holdg}
N 220 810 220 840 {lab=ha}
C {devices/lab_pin.sym} 220 840 0 1 {name=l79 sig_type=std_logic lab=ha}
N 220 780 300 780 {lab=vss}
C {devices/lab_pin.sym} 300 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {16 times the bottom W/L, shields it} 100 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MHA
W=8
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
N 220 1010 220 980 {lab=ha}
C {devices/lab_pin.sym} 220 980 0 1 {name=l81 sig_type=std_logic lab=ha}
N 180 1040 140 1040 {lab=holdg}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l82 sig_type=std_logic lab=holdg}
N 220 1070 220 1100 {lab=vss}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l83 sig_type=std_logic lab=vss}
N 220 1040 300 1040 {lab=vss}
C {devices/lab_pin.sym} 300 1040 0 1 {name=l84 sig_type=std_logic lab=vss}
T {1 unit, I_det/4 at comparator A} 100 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=MHBT
W=16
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
N 640 750 640 720 {lab=cmpb}
C {devices/lab_pin.sym} 640 720 0 1 {name=l85 sig_type=std_logic lab=cmpb}
N 600 780 560 780 {lab=holdg}
C {devices/lab_pin.sym} 560 780 0 0 {name=l86 sig_type=std_logic lab=holdg}
N 640 810 640 840 {lab=hb}
C {devices/lab_pin.sym} 640 840 0 1 {name=l87 sig_type=std_logic lab=hb}
N 640 780 720 780 {lab=vss}
C {devices/lab_pin.sym} 720 780 0 1 {name=l88 sig_type=std_logic lab=vss}
T {16 times the bottom W/L, shields it} 520 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=MHB
W=8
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
N 640 1010 640 980 {lab=hb}
C {devices/lab_pin.sym} 640 980 0 1 {name=l89 sig_type=std_logic lab=hb}
N 600 1040 560 1040 {lab=holdg}
C {devices/lab_pin.sym} 560 1040 0 0 {name=l90 sig_type=std_logic lab=holdg}
N 640 1070 640 1100 {lab=vss}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l91 sig_type=std_logic lab=vss}
N 640 1040 720 1040 {lab=vss}
C {devices/lab_pin.sym} 720 1040 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 unit, I_det/4 at comparator B} 520 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MHFT
W=16
L=1
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1060 750 1060 720 {lab=cmpf}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l93 sig_type=std_logic lab=cmpf}
N 1020 780 980 780 {lab=holdg}
C {devices/lab_pin.sym} 980 780 0 0 {name=l94 sig_type=std_logic lab=holdg}
N 1060 810 1060 840 {lab=hf}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l95 sig_type=std_logic lab=hf}
N 1060 780 1140 780 {lab=vss}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l96 sig_type=std_logic lab=vss}
T {16 times the bottom W/L, shields it} 940 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MHF
W=8
L=8
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1060 1010 1060 980 {lab=hf}
C {devices/lab_pin.sym} 1060 980 0 1 {name=l97 sig_type=std_logic lab=hf}
N 1020 1040 980 1040 {lab=holdg}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l98 sig_type=std_logic lab=holdg}
N 1060 1070 1060 1100 {lab=vss}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l99 sig_type=std_logic lab=vss}
N 1060 1040 1140 1040 {lab=vss}
C {devices/lab_pin.sym} 1140 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {12 units, three times I_det against one pb unit, floor a third of pb} 940 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 780 0 0 {name=MHOT
W=16
L=1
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
N 1480 750 1480 720 {lab=det}
C {devices/lab_pin.sym} 1480 720 0 1 {name=l101 sig_type=std_logic lab=det}
N 1440 780 1400 780 {lab=holdg}
C {devices/lab_pin.sym} 1400 780 0 0 {name=l102 sig_type=std_logic lab=holdg}
N 1480 810 1480 840 {lab=ho}
C {devices/lab_pin.sym} 1480 840 0 1 {name=l103 sig_type=std_logic lab=ho}
N 1480 780 1560 780 {lab=vss}
C {devices/lab_pin.sym} 1560 780 0 1 {name=l104 sig_type=std_logic lab=vss}
T {16 times the bottom W/L, shields it} 1360 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=MHO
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
model=nfet_01v8
spiceprefix=X
}
N 1480 1010 1480 980 {lab=ho}
C {devices/lab_pin.sym} 1480 980 0 1 {name=l105 sig_type=std_logic lab=ho}
N 1440 1040 1400 1040 {lab=holdg}
C {devices/lab_pin.sym} 1400 1040 0 0 {name=l106 sig_type=std_logic lab=holdg}
N 1480 1070 1480 1100 {lab=vss}
C {devices/lab_pin.sym} 1480 1100 0 1 {name=l107 sig_type=std_logic lab=vss}
N 1480 1040 1560 1040 {lab=vss}
C {devices/lab_pin.sym} 1560 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {4 units, output I_det} 1360 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 780 0 0 {name=MPF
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
N 1900 810 1900 840 {lab=cmpf}
C {devices/lab_pin.sym} 1900 840 0 1 {name=l109 sig_type=std_logic lab=cmpf}
N 1860 780 1820 780 {lab=pb}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l110 sig_type=std_logic lab=pb}
N 1900 750 1900 720 {lab=vdd}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 1900 780 1980 780 {lab=vdd}
C {devices/lab_pin.sym} 1980 780 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {one pb unit, about 7 nA floor with MHF} 1780 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 780 0 0 {name=CH model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X
}
N 2300 750 2300 720 {lab=hold}
C {devices/lab_pin.sym} 2300 720 0 1 {name=l113 sig_type=std_logic lab=hold}
N 2300 810 2300 840 {lab=vss}
C {devices/lab_pin.sym} 2300 840 0 1 {name=l114 sig_type=std_logic lab=vss}
T {11 pF, about 35 ms release with MNK} 2200 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MPL
W=1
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
N 220 1330 220 1360 {lab=lkg}
C {devices/lab_pin.sym} 220 1360 0 1 {name=l115 sig_type=std_logic lab=lkg}
N 180 1300 140 1300 {lab=pb}
C {devices/lab_pin.sym} 140 1300 0 0 {name=l116 sig_type=std_logic lab=pb}
N 220 1270 220 1240 {lab=vdd}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 220 1300 300 1300 {lab=vdd}
C {devices/lab_pin.sym} 300 1300 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {narrow and long, about 8 nA reference} 100 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=MNL
W=19
L=2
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
N 640 1270 640 1240 {lab=lkg}
C {devices/lab_pin.sym} 640 1240 0 1 {name=l119 sig_type=std_logic lab=lkg}
N 600 1300 560 1300 {lab=lkg}
C {devices/lab_pin.sym} 560 1300 0 0 {name=l120 sig_type=std_logic lab=lkg}
N 640 1330 640 1360 {lab=vss}
C {devices/lab_pin.sym} 640 1360 0 1 {name=l121 sig_type=std_logic lab=vss}
N 640 1300 720 1300 {lab=vss}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l122 sig_type=std_logic lab=vss}
T {wide diode, sets the sink near 19 pA} 520 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MNK1
W=0.42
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
N 1060 1270 1060 1240 {lab=hold}
C {devices/lab_pin.sym} 1060 1240 0 1 {name=l123 sig_type=std_logic lab=hold}
N 1020 1300 980 1300 {lab=lkg}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l124 sig_type=std_logic lab=lkg}
N 1060 1330 1060 1360 {lab=lk1}
C {devices/lab_pin.sym} 1060 1360 0 1 {name=l125 sig_type=std_logic lab=lk1}
N 1060 1300 1140 1300 {lab=vss}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l126 sig_type=std_logic lab=vss}
T {minimum width, small junction on hold} 940 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1300 0 0 {name=MNK2
W=1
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
N 1480 1270 1480 1240 {lab=lk1}
C {devices/lab_pin.sym} 1480 1240 0 1 {name=l127 sig_type=std_logic lab=lk1}
N 1440 1300 1400 1300 {lab=lkg}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l128 sig_type=std_logic lab=lkg}
N 1480 1330 1480 1360 {lab=lk2}
C {devices/lab_pin.sym} 1480 1360 0 1 {name=l129 sig_type=std_logic lab=lk2}
N 1480 1300 1560 1300 {lab=vss}
C {devices/lab_pin.sym} 1560 1300 0 1 {name=l130 sig_type=std_logic lab=vss}
T {long stack sets the pA ratio} 1360 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1300 0 0 {name=MNK3
W=1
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
N 1900 1270 1900 1240 {lab=lk2}
C {devices/lab_pin.sym} 1900 1240 0 1 {name=l131 sig_type=std_logic lab=lk2}
N 1860 1300 1820 1300 {lab=lkg}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l132 sig_type=std_logic lab=lkg}
N 1900 1330 1900 1360 {lab=lk3}
C {devices/lab_pin.sym} 1900 1360 0 1 {name=l133 sig_type=std_logic lab=lk3}
N 1900 1300 1980 1300 {lab=vss}
C {devices/lab_pin.sym} 1980 1300 0 1 {name=l134 sig_type=std_logic lab=vss}
T {long stack sets the pA ratio} 1780 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=MNK4
W=1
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
N 2320 1270 2320 1240 {lab=lk3}
C {devices/lab_pin.sym} 2320 1240 0 1 {name=l135 sig_type=std_logic lab=lk3}
N 2280 1300 2240 1300 {lab=lkg}
C {devices/lab_pin.sym} 2240 1300 0 0 {name=l136 sig_type=std_logic lab=lkg}
N 2320 1330 2320 1360 {lab=vss}
C {devices/lab_pin.sym} 2320 1360 0 1 {name=l137 sig_type=std_logic lab=vss}
N 2320 1300 2400 1300 {lab=vss}
C {devices/lab_pin.sym} 2400 1300 0 1 {name=l138 sig_type=std_logic lab=vss}
T {long stack sets the pA ratio} 2200 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1560 0 0 {name=CPR model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X
}
N 200 1530 200 1500 {lab=vdd}
C {devices/lab_pin.sym} 200 1500 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 200 1590 200 1620 {lab=por}
C {devices/lab_pin.sym} 200 1620 0 1 {name=l140 sig_type=std_logic lab=por}
T {4 units, lifts por on ramps up to about 0.5 ms} 100 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1560 0 0 {name=MPR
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
N 640 1530 640 1500 {lab=por}
C {devices/lab_pin.sym} 640 1500 0 1 {name=l141 sig_type=std_logic lab=por}
N 600 1560 560 1560 {lab=nb}
C {devices/lab_pin.sym} 560 1560 0 0 {name=l142 sig_type=std_logic lab=nb}
N 640 1590 640 1620 {lab=pr1}
C {devices/lab_pin.sym} 640 1620 0 1 {name=l143 sig_type=std_logic lab=pr1}
N 640 1560 720 1560 {lab=vss}
C {devices/lab_pin.sym} 720 1560 0 1 {name=l144 sig_type=std_logic lab=vss}
T {top of four nb units in series} 520 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=MRA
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
N 1060 1530 1060 1500 {lab=cmpa}
C {devices/lab_pin.sym} 1060 1500 0 1 {name=l145 sig_type=std_logic lab=cmpa}
N 1020 1560 980 1560 {lab=por}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l146 sig_type=std_logic lab=por}
N 1060 1590 1060 1620 {lab=vss}
C {devices/lab_pin.sym} 1060 1620 0 1 {name=l147 sig_type=std_logic lab=vss}
N 1060 1560 1140 1560 {lab=vss}
C {devices/lab_pin.sym} 1140 1560 0 1 {name=l148 sig_type=std_logic lab=vss}
T {holds comparator A low during reset} 940 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1560 0 0 {name=MRB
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
N 1480 1530 1480 1500 {lab=cmpb}
C {devices/lab_pin.sym} 1480 1500 0 1 {name=l149 sig_type=std_logic lab=cmpb}
N 1440 1560 1400 1560 {lab=por}
C {devices/lab_pin.sym} 1400 1560 0 0 {name=l150 sig_type=std_logic lab=por}
N 1480 1590 1480 1620 {lab=vss}
C {devices/lab_pin.sym} 1480 1620 0 1 {name=l151 sig_type=std_logic lab=vss}
N 1480 1560 1560 1560 {lab=vss}
C {devices/lab_pin.sym} 1560 1560 0 1 {name=l152 sig_type=std_logic lab=vss}
T {holds comparator B low during reset} 1360 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1560 0 0 {name=MPR1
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
N 1900 1530 1900 1500 {lab=pr1}
C {devices/lab_pin.sym} 1900 1500 0 1 {name=l153 sig_type=std_logic lab=pr1}
N 1860 1560 1820 1560 {lab=nb}
C {devices/lab_pin.sym} 1820 1560 0 0 {name=l154 sig_type=std_logic lab=nb}
N 1900 1590 1900 1620 {lab=pr2}
C {devices/lab_pin.sym} 1900 1620 0 1 {name=l155 sig_type=std_logic lab=pr2}
N 1900 1560 1980 1560 {lab=vss}
C {devices/lab_pin.sym} 1980 1560 0 1 {name=l156 sig_type=std_logic lab=vss}
T {nb unit of the reset sink stack} 1780 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1560 0 0 {name=MPR2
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
N 2320 1530 2320 1500 {lab=pr2}
C {devices/lab_pin.sym} 2320 1500 0 1 {name=l157 sig_type=std_logic lab=pr2}
N 2280 1560 2240 1560 {lab=nb}
C {devices/lab_pin.sym} 2240 1560 0 0 {name=l158 sig_type=std_logic lab=nb}
N 2320 1590 2320 1620 {lab=pr3}
C {devices/lab_pin.sym} 2320 1620 0 1 {name=l159 sig_type=std_logic lab=pr3}
N 2320 1560 2400 1560 {lab=vss}
C {devices/lab_pin.sym} 2400 1560 0 1 {name=l160 sig_type=std_logic lab=vss}
T {nb unit of the reset sink stack} 2200 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1560 0 0 {name=MPR3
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
N 2740 1530 2740 1500 {lab=pr3}
C {devices/lab_pin.sym} 2740 1500 0 1 {name=l161 sig_type=std_logic lab=pr3}
N 2700 1560 2660 1560 {lab=nb}
C {devices/lab_pin.sym} 2660 1560 0 0 {name=l162 sig_type=std_logic lab=nb}
N 2740 1590 2740 1620 {lab=vss}
C {devices/lab_pin.sym} 2740 1620 0 1 {name=l163 sig_type=std_logic lab=vss}
N 2740 1560 2820 1560 {lab=vss}
C {devices/lab_pin.sym} 2820 1560 0 1 {name=l164 sig_type=std_logic lab=vss}
T {nb unit, ends the reset near 0.8 ms} 2620 1635 0 0 0.2 0.2 {}
T {Input diodes and copies} 160 -110 0 0 0.4 0.4 {}
L 4 160 -82 1360 -82 {}
T {Clamp inputs at one quarter} 160 150 0 0 0.4 0.4 {}
L 4 160 178 1360 178 {}
T {Cross sinks and chargers} 160 410 0 0 0.4 0.4 {}
L 4 160 438 1360 438 {}
T {Hold units, top device over bottom device on one gate} 160 670 0 0 0.4 0.4 {}
L 4 160 698 1360 698 {}
T {Release sink} 160 1190 0 0 0.4 0.4 {}
L 4 160 1218 1360 1218 {}
T {Power-on reset} 160 1450 0 0 0.4 0.4 {}
L 4 160 1478 1360 1478 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MPU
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
N 220 1730 220 1710 {lab=vdd}
C {devices/lab_pin.sym} 220 1710 0 1 {name=lMPUt sig_type=std_logic lab=vdd}
N 220 1790 220 1810 {lab=por}
C {devices/lab_pin.sym} 220 1810 0 1 {name=lMPUb sig_type=std_logic lab=por}
N 220 1760 300 1760 {lab=vdd}
C {devices/lab_pin.sym} 300 1760 2 0 {name=lMPUw sig_type=std_logic lab=vdd}
N 180 1760 160 1760 {lab=rdy}
C {devices/lab_pin.sym} 160 1760 0 0 {name=lMPUg sig_type=std_logic lab=rdy}
T {holds por at vdd until the core's sources are
ready, so that the comparators stay low while
lref is released; por then falls as on a ramp} 100 1825 0 0 0.2 0.2 {}
