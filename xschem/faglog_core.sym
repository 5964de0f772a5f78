v {xschem version=3.4.7 file_version=1.2
*------------------------------------------------------------
* faglog_core.sym  Log-domain ladder core, halves A and B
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
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 7 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
L 7 -120 -60 -100 -60 {}
T {vss} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ina dir=inout}
L 7 -120 -40 -100 -40 {}
T {ina} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inb dir=inout}
L 7 -120 -20 -100 -20 {}
T {inb} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=la dir=in}
L 7 -120 0 -100 0 {}
T {la} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=lb dir=in}
L 7 -120 20 -100 20 {}
T {lb} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=outa dir=out}
L 7 120 -80 100 -80 {}
T {outa} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outb dir=out}
L 7 120 -60 100 -60 {}
T {outb} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=lref dir=out}
L 7 120 -40 100 -40 {}
T {lref} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vrs dir=in}
L 7 -120 40 -100 40 {}
T {vrs} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=nc dir=in}
L 7 -120 60 -100 60 {}
T {nc} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vrr dir=in}
L 7 -120 80 -100 80 {}
T {vrr} -95 74 0 0 0.2 0.2 {}
T {@symname} -60 -126 0 0 0.3 0.3 {}
T {@name} 105 -122 0 0 0.2 0.2 {}
