v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 60 -60 60 -60 -40 {}
L 4 -30 60 -20 48 {}
L 4 -20 48 -10 60 {}
T {@symname} -60 80 0 0 0.15 0.15 {}
T {@name} -60 64 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
L 7 -80 0 -60 0 {}
T {d} -55 -6 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=c dir=in}
L 7 -20 60 -20 80 {}
T {c} -24 30 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=cb dir=in}
L 7 20 60 20 80 {}
T {cb} 14 30 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
L 7 60 0 80 0 {}
T {q} 55 -6 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 7 -20 -60 -20 -40 {}
T {vdd} -26 -36 0 0 0.15 0.15 {}
B 5 17.5 -62.5 22.5 -57.5 {name=vss dir=inout}
L 7 20 -60 20 -40 {}
T {vss} 12 -36 0 0 0.15 0.15 {}
