v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 -130 110 130 110 {}
L 4 -130 -110 -130 110 {}
L 4 130 -110 130 110 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vdd dir=inout}
L 7 -150 -90 -130 -90 {}
T {vdd} -125 -96 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=vss dir=inout}
L 7 -150 -70 -130 -70 {}
T {vss} -125 -76 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=cpa dir=in}
L 7 -150 -50 -130 -50 {}
T {cpa} -125 -56 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=cpb dir=in}
L 7 -150 -30 -130 -30 {}
T {cpb} -125 -36 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=cla dir=in}
L 7 -150 -10 -130 -10 {}
T {cla} -125 -16 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=clb dir=in}
L 7 -150 10 -130 10 {}
T {clb} -125 4 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=det dir=out}
L 7 130 -90 150 -90 {}
T {det} 125 -96 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=hold dir=out}
L 7 130 -70 150 -70 {}
T {hold} 125 -76 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=holdg dir=in}
L 7 -150 30 -130 30 {}
T {holdg} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=nb dir=in}
L 7 -150 50 -130 50 {}
T {nb} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=pb dir=in}
L 7 -150 70 -130 70 {}
T {pb} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=rdy dir=in}
L 7 -150 90 -130 90 {}
T {rdy} -125 84 0 0 0.2 0.2 {}
T {@symname} -130 -140 0 0 0.3 0.3 {}
T {@name} -130 115 0 0 0.2 0.2 {}
