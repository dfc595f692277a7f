v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -80 80 0 0 0.15 0.15 {}
T {@name} -80 64 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
L 7 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 7 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck dir=in}
L 7 -100 40 -80 40 {}
T {ck} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=up dir=out}
L 7 80 0 100 0 {}
T {up} 75 -6 0 1 0.15 0.15 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 7 -20 -80 -20 -60 {}
T {vdd} -26 -56 0 0 0.15 0.15 {}
B 5 17.5 -82.5 22.5 -77.5 {name=vss dir=inout}
L 7 20 -80 20 -60 {}
T {vss} 12 -56 0 0 0.15 0.15 {}
