v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 165 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ep dir=in}
L 7 -100 0 -80 0 {}
T {ep} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 7 -100 20 -80 20 {}
T {en} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=op dir=in}
L 7 -100 40 -80 40 {}
T {op} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=on dir=in}
L 7 -100 60 -80 60 {}
T {on} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=clk dir=in}
L 7 -100 80 -80 80 {}
T {clk} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=clkb dir=in}
L 7 -100 100 -80 100 {}
T {clkb} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=force1 dir=in}
L 7 -100 120 -80 120 {}
T {force1} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=force0 dir=in}
L 7 -100 140 -80 140 {}
T {force0} -75 134 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=de dir=out}
L 7 80 0 100 0 {}
T {de} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=do dir=out}
L 7 80 20 100 20 {}
T {do} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 7 80 40 100 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 80 60 100 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
