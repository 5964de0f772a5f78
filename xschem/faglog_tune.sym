v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------
* faglog_tune.sym  Tuning current reference and bias lines
*------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -50 100 -50 100 130 -100 130 -100 -50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vdd dir=inout}
L 7 -120 -30 -100 -30 {}
T {vdd} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vss dir=inout}
L 7 -120 -10 -100 -10 {}
T {vss} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=itune dir=in}
L 7 -120 10 -100 10 {}
T {itune} -95 4 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=pb dir=out}
L 7 120 -30 100 -30 {}
T {pb} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=nc dir=out}
L 7 120 -10 100 -10 {}
T {nc} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vrr dir=out}
L 7 120 10 100 10 {}
T {vrr} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vcas dir=out}
L 7 120 30 100 30 {}
T {vcas} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=lref dir=inout}
L 7 120 50 100 50 {}
T {lref} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vrs dir=out}
L 7 120 70 100 70 {}
T {vrs} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vcl dir=out}
L 7 120 90 100 90 {}
T {vcl} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=rdy dir=out}
L 7 120 110 100 110 {}
T {rdy} 95 104 0 1 0.2 0.2 {}
T {@symname} -60 -76 0 0 0.3 0.3 {}
T {@name} 105 -72 0 0 0.2 0.2 {}
