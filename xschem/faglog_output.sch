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
N 220 -410 220 -430 {lab=vdd}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 220 -350 220 -330 {lab=d1}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=d1}
N 220 -380 330 -380 {lab=vdd}
C {devices/lab_pin.sym} 330 -380 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 180 -380 160 -380 {lab=pg}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l4 sig_type=std_logic lab=pg}
T {mirror input, 1280 um2, 2.4 % 3-sigma at 1 uA} 140 -314 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -220 0 0 {name=QD
W=50
L=0.5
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
L 4 140 332 1040 332 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=BIT
W=2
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
N 220 370 220 350 {lab=pg}
C {devices/lab_pin.sym} 220 350 0 1 {name=l25 sig_type=std_logic lab=pg}
N 220 430 220 450 {lab=bi}
C {devices/lab_pin.sym} 220 450 0 1 {name=l26 sig_type=std_logic lab=bi}
N 220 400 330 400 {lab=vss}
C {devices/lab_pin.sym} 330 400 2 0 {name=l27 sig_type=std_logic lab=vss}
N 180 400 160 400 {lab=vcas}
C {devices/lab_pin.sym} 160 400 0 0 {name=l28 sig_type=std_logic lab=vcas}
T {80 nA into the mirror input,
four bias units} 140 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=BIB
W=2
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
N 220 530 220 510 {lab=bi}
C {devices/lab_pin.sym} 220 510 0 1 {name=l29 sig_type=std_logic lab=bi}
N 220 590 220 610 {lab=vss}
C {devices/lab_pin.sym} 220 610 0 1 {name=l30 sig_type=std_logic lab=vss}
N 220 560 330 560 {lab=vss}
C {devices/lab_pin.sym} 330 560 2 0 {name=l31 sig_type=std_logic lab=vss}
N 180 560 160 560 {lab=bi}
C {devices/lab_pin.sym} 160 560 0 0 {name=l32 sig_type=std_logic lab=bi}
T {replica of the vcas stack} 140 626 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=BOT
W=2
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
N 520 370 520 350 {lab=out}
C {devices/lab_pin.sym} 520 350 0 1 {name=l33 sig_type=std_logic lab=out}
N 520 430 520 450 {lab=bo}
C {devices/lab_pin.sym} 520 450 0 1 {name=l34 sig_type=std_logic lab=bo}
N 520 400 630 400 {lab=vss}
C {devices/lab_pin.sym} 630 400 2 0 {name=l35 sig_type=std_logic lab=vss}
N 480 400 460 400 {lab=vcas}
C {devices/lab_pin.sym} 460 400 0 0 {name=l36 sig_type=std_logic lab=vcas}
T {takes the same 80 nA back from out} 440 466 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=BOB
W=2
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
N 520 530 520 510 {lab=bo}
C {devices/lab_pin.sym} 520 510 0 1 {name=l37 sig_type=std_logic lab=bo}
N 520 590 520 610 {lab=vss}
C {devices/lab_pin.sym} 520 610 0 1 {name=l38 sig_type=std_logic lab=vss}
N 520 560 630 560 {lab=vss}
C {devices/lab_pin.sym} 630 560 2 0 {name=l39 sig_type=std_logic lab=vss}
N 480 560 460 560 {lab=bo}
C {devices/lab_pin.sym} 460 560 0 0 {name=l40 sig_type=std_logic lab=bo}
T {replica of the vcas stack} 440 626 0 0 0.22 0.22 {}
