v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -620 600 -620 {}
T {faglog_output.sch  Differential output mirror with expander cascodes} -400 -608 0 0 0.5 0.5 {}
L 4 -400 -564 600 -564 {}
C {devices/iopin.sym} -140 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -140 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -140 -340 0 0 {name=p3 lab=outa}
C {devices/ipin.sym} -140 -300 0 0 {name=p4 lab=outb}
C {devices/opin.sym} -140 -260 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -140 -220 0 0 {name=p6 lab=vcas}
T {mirror of y_A into out} 140 -500 0 0 0.5 0.5 {layer=8}
L 4 140 -468 1040 -468 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=PD
W=40
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -410 220 -430 {lab=vdd}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 220 -350 220 -330 {lab=d1}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=d1}
N 220 -380 330 -380 {lab=vdd}
C {devices/lab_pin.sym} 330 -380 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 180 -380 160 -380 {lab=pg}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l4 sig_type=std_logic lab=pg}
T {mirror input, 640 um2, 3.4 % 3-sigma at 1 uA;
small gate area keeps the pole with a 20 nA bleed} 140 -314 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -220 0 0 {name=QD
W=50
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -250 220 -270 {lab=d1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l5 sig_type=std_logic lab=d1}
N 220 -190 220 -170 {lab=pg}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l6 sig_type=std_logic lab=pg}
N 220 -220 330 -220 {lab=vdd}
C {devices/lab_pin.sym} 330 -220 2 0 {name=l7 sig_type=std_logic lab=vdd}
N 180 -220 160 -220 {lab=pg}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l8 sig_type=std_logic lab=pg}
T {self-cascode, 20 times the W/L of PD,
holds d1 and d2 at one voltage} 140 -154 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -380 0 0 {name=PO
W=40
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 -410 520 -430 {lab=vdd}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 520 -350 520 -330 {lab=d2}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l10 sig_type=std_logic lab=d2}
N 520 -380 630 -380 {lab=vdd}
C {devices/lab_pin.sym} 630 -380 2 0 {name=l11 sig_type=std_logic lab=vdd}
N 480 -380 460 -380 {lab=pg}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l12 sig_type=std_logic lab=pg}
T {mirror output, matches PD} 440 -314 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -220 0 0 {name=QO
W=50
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 -250 520 -270 {lab=d2}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l13 sig_type=std_logic lab=d2}
N 520 -190 520 -170 {lab=out}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l14 sig_type=std_logic lab=out}
N 520 -220 630 -220 {lab=vdd}
C {devices/lab_pin.sym} 630 -220 2 0 {name=l15 sig_type=std_logic lab=vdd}
N 480 -220 460 -220 {lab=pg}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l16 sig_type=std_logic lab=pg}
T {self-cascode, matches QD} 440 -154 0 0 0.22 0.22 {}
T {expander cascodes} 140 -80 0 0 0.5 0.5 {layer=8}
L 4 140 -48 1040 -48 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=CA
W=20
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
N 220 -10 220 -30 {lab=pg}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=pg}
N 220 50 220 70 {lab=outa}
C {devices/lab_pin.sym} 220 70 0 1 {name=l18 sig_type=std_logic lab=outa}
N 220 20 330 20 {lab=vss}
C {devices/lab_pin.sym} 330 20 2 0 {name=l19 sig_type=std_logic lab=vss}
N 180 20 160 20 {lab=vcas}
C {devices/lab_pin.sym} 160 20 0 0 {name=l20 sig_type=std_logic lab=vcas}
T {expander A cascode, 0.116 V of
expander drain at 4 uA, ss_cold} 140 86 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=CB
W=20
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
N 520 -10 520 -30 {lab=out}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=out}
N 520 50 520 70 {lab=outb}
C {devices/lab_pin.sym} 520 70 0 1 {name=l22 sig_type=std_logic lab=outb}
N 520 20 630 20 {lab=vss}
C {devices/lab_pin.sym} 630 20 2 0 {name=l23 sig_type=std_logic lab=vss}
N 480 20 460 20 {lab=vcas}
C {devices/lab_pin.sym} 460 20 0 0 {name=l24 sig_type=std_logic lab=vcas}
T {expander B cascode, matches CA} 440 86 0 0 0.22 0.22 {}
T {bleed sinks} 140 300 0 0 0.5 0.5 {layer=8}
L 4 140 332 1340 332 {}
T {Each sink is 0.5/200 um in strong inversion at 20 nA, so its noise is about a third of a
weak-inversion sink's and its flicker is small. The kit's models stop at L = 20 um, so each
length is drawn as ten units in series.} 140 346 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=BRT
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
N 220 450 220 430 {lab=pr}
C {devices/lab_pin.sym} 220 430 0 1 {name=l41 sig_type=std_logic lab=pr}
N 220 510 220 530 {lab=br}
C {devices/lab_pin.sym} 220 530 0 1 {name=l42 sig_type=std_logic lab=br}
N 220 480 330 480 {lab=vss}
C {devices/lab_pin.sym} 330 480 2 0 {name=l43 sig_type=std_logic lab=vss}
N 180 480 160 480 {lab=vcas}
C {devices/lab_pin.sym} 160 480 0 0 {name=l44 sig_type=std_logic lab=vcas}
T {one unit of the vcas stack,
20 nA PTAT} 140 546 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=BRB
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
N 220 610 220 590 {lab=br}
C {devices/lab_pin.sym} 220 590 0 1 {name=l45 sig_type=std_logic lab=br}
N 220 670 220 690 {lab=vss}
C {devices/lab_pin.sym} 220 690 0 1 {name=l46 sig_type=std_logic lab=vss}
N 220 640 330 640 {lab=vss}
C {devices/lab_pin.sym} 330 640 2 0 {name=l47 sig_type=std_logic lab=vss}
N 180 640 160 640 {lab=br}
C {devices/lab_pin.sym} 160 640 0 0 {name=l48 sig_type=std_logic lab=br}
T {replica of the vcas stack} 140 706 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=RPD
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
N 520 450 520 430 {lab=vdd}
C {devices/lab_pin.sym} 520 430 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 520 510 520 530 {lab=pr}
C {devices/lab_pin.sym} 520 530 0 1 {name=l50 sig_type=std_logic lab=pr}
N 520 480 630 480 {lab=vdd}
C {devices/lab_pin.sym} 630 480 2 0 {name=l51 sig_type=std_logic lab=vdd}
N 480 480 460 480 {lab=pr}
C {devices/lab_pin.sym} 460 480 0 0 {name=l52 sig_type=std_logic lab=pr}
T {turns the copy around} 440 546 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=RPO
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
N 820 450 820 430 {lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 820 510 820 530 {lab=gb}
C {devices/lab_pin.sym} 820 530 0 1 {name=l54 sig_type=std_logic lab=gb}
N 820 480 930 480 {lab=vdd}
C {devices/lab_pin.sym} 930 480 2 0 {name=l55 sig_type=std_logic lab=vdd}
N 780 480 760 480 {lab=pr}
C {devices/lab_pin.sym} 760 480 0 0 {name=l56 sig_type=std_logic lab=pr}
T {20 nA into the sink diode} 740 546 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 820 0 0 {name=RN0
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
N 520 790 520 770 {lab=gb}
C {devices/lab_pin.sym} 520 770 0 1 {name=l57 sig_type=std_logic lab=gb}
N 520 850 520 870 {lab=rn1}
C {devices/lab_pin.sym} 520 870 0 1 {name=l58 sig_type=std_logic lab=rn1}
N 520 820 630 820 {lab=vss}
C {devices/lab_pin.sym} 630 820 2 0 {name=l59 sig_type=std_logic lab=vss}
N 480 820 460 820 {lab=gb}
C {devices/lab_pin.sym} 460 820 0 0 {name=l60 sig_type=std_logic lab=gb}
T {sink diode, 0.5/200 um
as ten 0.5/20 um units} 440 886 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 980 0 0 {name=RN1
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
N 520 950 520 930 {lab=rn1}
C {devices/lab_pin.sym} 520 930 0 1 {name=l61 sig_type=std_logic lab=rn1}
N 520 1010 520 1030 {lab=rn2}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l62 sig_type=std_logic lab=rn2}
N 520 980 630 980 {lab=vss}
C {devices/lab_pin.sym} 630 980 2 0 {name=l63 sig_type=std_logic lab=vss}
N 480 980 460 980 {lab=gb}
C {devices/lab_pin.sym} 460 980 0 0 {name=l64 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 1140 0 0 {name=RN2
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
N 520 1110 520 1090 {lab=rn2}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l65 sig_type=std_logic lab=rn2}
N 520 1170 520 1190 {lab=rn3}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l66 sig_type=std_logic lab=rn3}
N 520 1140 630 1140 {lab=vss}
C {devices/lab_pin.sym} 630 1140 2 0 {name=l67 sig_type=std_logic lab=vss}
N 480 1140 460 1140 {lab=gb}
C {devices/lab_pin.sym} 460 1140 0 0 {name=l68 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=RN3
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
N 520 1270 520 1250 {lab=rn3}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l69 sig_type=std_logic lab=rn3}
N 520 1330 520 1350 {lab=rn4}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l70 sig_type=std_logic lab=rn4}
N 520 1300 630 1300 {lab=vss}
C {devices/lab_pin.sym} 630 1300 2 0 {name=l71 sig_type=std_logic lab=vss}
N 480 1300 460 1300 {lab=gb}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l72 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 1460 0 0 {name=RN4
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
N 520 1430 520 1410 {lab=rn4}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l73 sig_type=std_logic lab=rn4}
N 520 1490 520 1510 {lab=rn5}
C {devices/lab_pin.sym} 520 1510 0 1 {name=l74 sig_type=std_logic lab=rn5}
N 520 1460 630 1460 {lab=vss}
C {devices/lab_pin.sym} 630 1460 2 0 {name=l75 sig_type=std_logic lab=vss}
N 480 1460 460 1460 {lab=gb}
C {devices/lab_pin.sym} 460 1460 0 0 {name=l76 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 1620 0 0 {name=RN5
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
N 520 1590 520 1570 {lab=rn5}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l77 sig_type=std_logic lab=rn5}
N 520 1650 520 1670 {lab=rn6}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l78 sig_type=std_logic lab=rn6}
N 520 1620 630 1620 {lab=vss}
C {devices/lab_pin.sym} 630 1620 2 0 {name=l79 sig_type=std_logic lab=vss}
N 480 1620 460 1620 {lab=gb}
C {devices/lab_pin.sym} 460 1620 0 0 {name=l80 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 1780 0 0 {name=RN6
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
N 520 1750 520 1730 {lab=rn6}
C {devices/lab_pin.sym} 520 1730 0 1 {name=l81 sig_type=std_logic lab=rn6}
N 520 1810 520 1830 {lab=rn7}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l82 sig_type=std_logic lab=rn7}
N 520 1780 630 1780 {lab=vss}
C {devices/lab_pin.sym} 630 1780 2 0 {name=l83 sig_type=std_logic lab=vss}
N 480 1780 460 1780 {lab=gb}
C {devices/lab_pin.sym} 460 1780 0 0 {name=l84 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 1940 0 0 {name=RN7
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
N 520 1910 520 1890 {lab=rn7}
C {devices/lab_pin.sym} 520 1890 0 1 {name=l85 sig_type=std_logic lab=rn7}
N 520 1970 520 1990 {lab=rn8}
C {devices/lab_pin.sym} 520 1990 0 1 {name=l86 sig_type=std_logic lab=rn8}
N 520 1940 630 1940 {lab=vss}
C {devices/lab_pin.sym} 630 1940 2 0 {name=l87 sig_type=std_logic lab=vss}
N 480 1940 460 1940 {lab=gb}
C {devices/lab_pin.sym} 460 1940 0 0 {name=l88 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 2100 0 0 {name=RN8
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
N 520 2070 520 2050 {lab=rn8}
C {devices/lab_pin.sym} 520 2050 0 1 {name=l89 sig_type=std_logic lab=rn8}
N 520 2130 520 2150 {lab=rn9}
C {devices/lab_pin.sym} 520 2150 0 1 {name=l90 sig_type=std_logic lab=rn9}
N 520 2100 630 2100 {lab=vss}
C {devices/lab_pin.sym} 630 2100 2 0 {name=l91 sig_type=std_logic lab=vss}
N 480 2100 460 2100 {lab=gb}
C {devices/lab_pin.sym} 460 2100 0 0 {name=l92 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 500 2260 0 0 {name=RN9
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
N 520 2230 520 2210 {lab=rn9}
C {devices/lab_pin.sym} 520 2210 0 1 {name=l93 sig_type=std_logic lab=rn9}
N 520 2290 520 2310 {lab=vss}
C {devices/lab_pin.sym} 520 2310 0 1 {name=l94 sig_type=std_logic lab=vss}
N 520 2260 630 2260 {lab=vss}
C {devices/lab_pin.sym} 630 2260 2 0 {name=l95 sig_type=std_logic lab=vss}
N 480 2260 460 2260 {lab=gb}
C {devices/lab_pin.sym} 460 2260 0 0 {name=l96 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=BI0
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
N 820 790 820 770 {lab=pg}
C {devices/lab_pin.sym} 820 770 0 1 {name=l97 sig_type=std_logic lab=pg}
N 820 850 820 870 {lab=bi1}
C {devices/lab_pin.sym} 820 870 0 1 {name=l98 sig_type=std_logic lab=bi1}
N 820 820 930 820 {lab=vss}
C {devices/lab_pin.sym} 930 820 2 0 {name=l99 sig_type=std_logic lab=vss}
N 780 820 760 820 {lab=gb}
C {devices/lab_pin.sym} 760 820 0 0 {name=l100 sig_type=std_logic lab=gb}
T {20 nA into the mirror input, a 47 kHz
pole with the 640 um2 mirror at 20 nA} 740 886 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=BI1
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
N 820 950 820 930 {lab=bi1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l101 sig_type=std_logic lab=bi1}
N 820 1010 820 1030 {lab=bi2}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l102 sig_type=std_logic lab=bi2}
N 820 980 930 980 {lab=vss}
C {devices/lab_pin.sym} 930 980 2 0 {name=l103 sig_type=std_logic lab=vss}
N 780 980 760 980 {lab=gb}
C {devices/lab_pin.sym} 760 980 0 0 {name=l104 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1140 0 0 {name=BI2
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
N 820 1110 820 1090 {lab=bi2}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l105 sig_type=std_logic lab=bi2}
N 820 1170 820 1190 {lab=bi3}
C {devices/lab_pin.sym} 820 1190 0 1 {name=l106 sig_type=std_logic lab=bi3}
N 820 1140 930 1140 {lab=vss}
C {devices/lab_pin.sym} 930 1140 2 0 {name=l107 sig_type=std_logic lab=vss}
N 780 1140 760 1140 {lab=gb}
C {devices/lab_pin.sym} 760 1140 0 0 {name=l108 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=BI3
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
N 820 1270 820 1250 {lab=bi3}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l109 sig_type=std_logic lab=bi3}
N 820 1330 820 1350 {lab=bi4}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l110 sig_type=std_logic lab=bi4}
N 820 1300 930 1300 {lab=vss}
C {devices/lab_pin.sym} 930 1300 2 0 {name=l111 sig_type=std_logic lab=vss}
N 780 1300 760 1300 {lab=gb}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l112 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1460 0 0 {name=BI4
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
N 820 1430 820 1410 {lab=bi4}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l113 sig_type=std_logic lab=bi4}
N 820 1490 820 1510 {lab=bi5}
C {devices/lab_pin.sym} 820 1510 0 1 {name=l114 sig_type=std_logic lab=bi5}
N 820 1460 930 1460 {lab=vss}
C {devices/lab_pin.sym} 930 1460 2 0 {name=l115 sig_type=std_logic lab=vss}
N 780 1460 760 1460 {lab=gb}
C {devices/lab_pin.sym} 760 1460 0 0 {name=l116 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1620 0 0 {name=BI5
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
N 820 1590 820 1570 {lab=bi5}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l117 sig_type=std_logic lab=bi5}
N 820 1650 820 1670 {lab=bi6}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l118 sig_type=std_logic lab=bi6}
N 820 1620 930 1620 {lab=vss}
C {devices/lab_pin.sym} 930 1620 2 0 {name=l119 sig_type=std_logic lab=vss}
N 780 1620 760 1620 {lab=gb}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l120 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1780 0 0 {name=BI6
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
N 820 1750 820 1730 {lab=bi6}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l121 sig_type=std_logic lab=bi6}
N 820 1810 820 1830 {lab=bi7}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l122 sig_type=std_logic lab=bi7}
N 820 1780 930 1780 {lab=vss}
C {devices/lab_pin.sym} 930 1780 2 0 {name=l123 sig_type=std_logic lab=vss}
N 780 1780 760 1780 {lab=gb}
C {devices/lab_pin.sym} 760 1780 0 0 {name=l124 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1940 0 0 {name=BI7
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
N 820 1910 820 1890 {lab=bi7}
C {devices/lab_pin.sym} 820 1890 0 1 {name=l125 sig_type=std_logic lab=bi7}
N 820 1970 820 1990 {lab=bi8}
C {devices/lab_pin.sym} 820 1990 0 1 {name=l126 sig_type=std_logic lab=bi8}
N 820 1940 930 1940 {lab=vss}
C {devices/lab_pin.sym} 930 1940 2 0 {name=l127 sig_type=std_logic lab=vss}
N 780 1940 760 1940 {lab=gb}
C {devices/lab_pin.sym} 760 1940 0 0 {name=l128 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=BI8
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
N 820 2070 820 2050 {lab=bi8}
C {devices/lab_pin.sym} 820 2050 0 1 {name=l129 sig_type=std_logic lab=bi8}
N 820 2130 820 2150 {lab=bi9}
C {devices/lab_pin.sym} 820 2150 0 1 {name=l130 sig_type=std_logic lab=bi9}
N 820 2100 930 2100 {lab=vss}
C {devices/lab_pin.sym} 930 2100 2 0 {name=l131 sig_type=std_logic lab=vss}
N 780 2100 760 2100 {lab=gb}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l132 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 800 2260 0 0 {name=BI9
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
N 820 2230 820 2210 {lab=bi9}
C {devices/lab_pin.sym} 820 2210 0 1 {name=l133 sig_type=std_logic lab=bi9}
N 820 2290 820 2310 {lab=vss}
C {devices/lab_pin.sym} 820 2310 0 1 {name=l134 sig_type=std_logic lab=vss}
N 820 2260 930 2260 {lab=vss}
C {devices/lab_pin.sym} 930 2260 2 0 {name=l135 sig_type=std_logic lab=vss}
N 780 2260 760 2260 {lab=gb}
C {devices/lab_pin.sym} 760 2260 0 0 {name=l136 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 820 0 0 {name=BO0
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
N 1120 790 1120 770 {lab=out}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l137 sig_type=std_logic lab=out}
N 1120 850 1120 870 {lab=bo1}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l138 sig_type=std_logic lab=bo1}
N 1120 820 1230 820 {lab=vss}
C {devices/lab_pin.sym} 1230 820 2 0 {name=l139 sig_type=std_logic lab=vss}
N 1080 820 1060 820 {lab=gb}
C {devices/lab_pin.sym} 1060 820 0 0 {name=l140 sig_type=std_logic lab=gb}
T {takes the same 20 nA
back from out} 1040 886 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 980 0 0 {name=BO1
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
N 1120 950 1120 930 {lab=bo1}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l141 sig_type=std_logic lab=bo1}
N 1120 1010 1120 1030 {lab=bo2}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l142 sig_type=std_logic lab=bo2}
N 1120 980 1230 980 {lab=vss}
C {devices/lab_pin.sym} 1230 980 2 0 {name=l143 sig_type=std_logic lab=vss}
N 1080 980 1060 980 {lab=gb}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l144 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1140 0 0 {name=BO2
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
N 1120 1110 1120 1090 {lab=bo2}
C {devices/lab_pin.sym} 1120 1090 0 1 {name=l145 sig_type=std_logic lab=bo2}
N 1120 1170 1120 1190 {lab=bo3}
C {devices/lab_pin.sym} 1120 1190 0 1 {name=l146 sig_type=std_logic lab=bo3}
N 1120 1140 1230 1140 {lab=vss}
C {devices/lab_pin.sym} 1230 1140 2 0 {name=l147 sig_type=std_logic lab=vss}
N 1080 1140 1060 1140 {lab=gb}
C {devices/lab_pin.sym} 1060 1140 0 0 {name=l148 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=BO3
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
N 1120 1270 1120 1250 {lab=bo3}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l149 sig_type=std_logic lab=bo3}
N 1120 1330 1120 1350 {lab=bo4}
C {devices/lab_pin.sym} 1120 1350 0 1 {name=l150 sig_type=std_logic lab=bo4}
N 1120 1300 1230 1300 {lab=vss}
C {devices/lab_pin.sym} 1230 1300 2 0 {name=l151 sig_type=std_logic lab=vss}
N 1080 1300 1060 1300 {lab=gb}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l152 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1460 0 0 {name=BO4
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
N 1120 1430 1120 1410 {lab=bo4}
C {devices/lab_pin.sym} 1120 1410 0 1 {name=l153 sig_type=std_logic lab=bo4}
N 1120 1490 1120 1510 {lab=bo5}
C {devices/lab_pin.sym} 1120 1510 0 1 {name=l154 sig_type=std_logic lab=bo5}
N 1120 1460 1230 1460 {lab=vss}
C {devices/lab_pin.sym} 1230 1460 2 0 {name=l155 sig_type=std_logic lab=vss}
N 1080 1460 1060 1460 {lab=gb}
C {devices/lab_pin.sym} 1060 1460 0 0 {name=l156 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1620 0 0 {name=BO5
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
N 1120 1590 1120 1570 {lab=bo5}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l157 sig_type=std_logic lab=bo5}
N 1120 1650 1120 1670 {lab=bo6}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l158 sig_type=std_logic lab=bo6}
N 1120 1620 1230 1620 {lab=vss}
C {devices/lab_pin.sym} 1230 1620 2 0 {name=l159 sig_type=std_logic lab=vss}
N 1080 1620 1060 1620 {lab=gb}
C {devices/lab_pin.sym} 1060 1620 0 0 {name=l160 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1780 0 0 {name=BO6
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
N 1120 1750 1120 1730 {lab=bo6}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l161 sig_type=std_logic lab=bo6}
N 1120 1810 1120 1830 {lab=bo7}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l162 sig_type=std_logic lab=bo7}
N 1120 1780 1230 1780 {lab=vss}
C {devices/lab_pin.sym} 1230 1780 2 0 {name=l163 sig_type=std_logic lab=vss}
N 1080 1780 1060 1780 {lab=gb}
C {devices/lab_pin.sym} 1060 1780 0 0 {name=l164 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1940 0 0 {name=BO7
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
N 1120 1910 1120 1890 {lab=bo7}
C {devices/lab_pin.sym} 1120 1890 0 1 {name=l165 sig_type=std_logic lab=bo7}
N 1120 1970 1120 1990 {lab=bo8}
C {devices/lab_pin.sym} 1120 1990 0 1 {name=l166 sig_type=std_logic lab=bo8}
N 1120 1940 1230 1940 {lab=vss}
C {devices/lab_pin.sym} 1230 1940 2 0 {name=l167 sig_type=std_logic lab=vss}
N 1080 1940 1060 1940 {lab=gb}
C {devices/lab_pin.sym} 1060 1940 0 0 {name=l168 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2100 0 0 {name=BO8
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
N 1120 2070 1120 2050 {lab=bo8}
C {devices/lab_pin.sym} 1120 2050 0 1 {name=l169 sig_type=std_logic lab=bo8}
N 1120 2130 1120 2150 {lab=bo9}
C {devices/lab_pin.sym} 1120 2150 0 1 {name=l170 sig_type=std_logic lab=bo9}
N 1120 2100 1230 2100 {lab=vss}
C {devices/lab_pin.sym} 1230 2100 2 0 {name=l171 sig_type=std_logic lab=vss}
N 1080 2100 1060 2100 {lab=gb}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l172 sig_type=std_logic lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2260 0 0 {name=BO9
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
N 1120 2230 1120 2210 {lab=bo9}
C {devices/lab_pin.sym} 1120 2210 0 1 {name=l173 sig_type=std_logic lab=bo9}
N 1120 2290 1120 2310 {lab=vss}
C {devices/lab_pin.sym} 1120 2310 0 1 {name=l174 sig_type=std_logic lab=vss}
N 1120 2260 1230 2260 {lab=vss}
C {devices/lab_pin.sym} 1230 2260 2 0 {name=l175 sig_type=std_logic lab=vss}
N 1080 2260 1060 2260 {lab=gb}
C {devices/lab_pin.sym} 1060 2260 0 0 {name=l176 sig_type=std_logic lab=gb}
