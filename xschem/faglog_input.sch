v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -620 600 -620 {}
T {faglog_input.sch  Input follower, detector copy and clamp} -400 -608 0 0 0.5 0.5 {}
L 4 -400 -564 600 -564 {}
C {devices/iopin.sym} -140 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -140 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -140 -340 0 0 {name=p3 lab=in}
C {devices/opin.sym} -140 -300 0 0 {name=p4 lab=log}
C {devices/ipin.sym} -140 -260 0 0 {name=p5 lab=lref}
C {devices/opin.sym} -140 -220 0 0 {name=p6 lab=copy}
C {devices/iopin.sym} -140 -180 0 0 {name=p7 lab=clamp}
C {devices/ipin.sym} -140 -140 0 0 {name=p8 lab=vcl}
C {devices/ipin.sym} -140 -100 0 0 {name=p9 lab=nb}
T {log line follower} 140 -460 0 0 0.5 0.5 {layer=8}
L 4 140 -428 660 -428 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 -300 0 0 {name=SF
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
N 220 -330 220 -350 {lab=vdd}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 220 -270 220 -250 {lab=log}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l2 sig_type=std_logic lab=log}
N 220 -300 330 -300 {lab=vss}
C {devices/lab_pin.sym} 330 -300 2 0 {name=l3 sig_type=std_logic lab=vss}
N 180 -300 160 -300 {lab=in}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l4 sig_type=std_logic lab=in}
T {thick-oxide native follower, long past the
roll-off so the pin sits 0.07 to 0.3 V above log,
0.2 V on the compressor at 3 nA at ff, 70 C and
on the pfet copy at 4 uA at ss, 0 C} 140 -234 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=SB
W=2
L=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -80 220 -100 {lab=log}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l5 sig_type=std_logic lab=log}
N 220 -20 220 0 {lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=vss}
N 220 -50 330 -50 {lab=vss}
C {devices/lab_pin.sym} 330 -50 2 0 {name=l7 sig_type=std_logic lab=vss}
N 180 -50 160 -50 {lab=nb}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l8 sig_type=std_logic lab=nb}
T {three nb units
60 nA follower bias} 140 16 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=10 spiceprefix=X}
N 520 -330 520 -350 {lab=in}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l9 sig_type=std_logic lab=in}
N 520 -270 520 -250 {lab=log}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l10 sig_type=std_logic lab=log}
T {ten 22 x 22 um units, about 10 pF against
about 4 pF of gates on log, lead for the input loop} 460 -234 0 0 0.22 0.22 {}
T {detector copy} 740 -460 0 0 0.5 0.5 {layer=8}
L 4 740 -428 1000 -428 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=CP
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
N 820 -330 820 -350 {lab=copy}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l11 sig_type=std_logic lab=copy}
N 820 -270 820 -250 {lab=lref}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l12 sig_type=std_logic lab=lref}
N 820 -300 930 -300 {lab=vss}
C {devices/lab_pin.sym} 930 -300 2 0 {name=l13 sig_type=std_logic lab=vss}
N 780 -300 760 -300 {lab=log}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l14 sig_type=std_logic lab=log}
T {four SD units against the 16 of the
compressor, input current divided by 4} 740 -234 0 0 0.22 0.22 {}
T {input clamp} 1080 -460 0 0 0.5 0.5 {layer=8}
L 4 1080 -428 1340 -428 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=CL
W=4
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
N 1160 -330 1160 -350 {lab=clamp}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l15 sig_type=std_logic lab=clamp}
N 1160 -270 1160 -250 {lab=in}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l16 sig_type=std_logic lab=in}
N 1160 -300 1270 -300 {lab=vss}
C {devices/lab_pin.sym} 1270 -300 2 0 {name=l17 sig_type=std_logic lab=vss}
N 1120 -300 1100 -300 {lab=vcl}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l18 sig_type=std_logic lab=vcl}
T {conducts only when the pin falls
about 0.2 V below its floor level} 1080 -234 0 0 0.22 0.22 {}
