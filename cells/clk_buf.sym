v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 105 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 7 -100 20 -80 20 {}
T {en} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=clk dir=out}
L 7 80 0 100 0 {}
T {clk} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=clkb dir=out}
L 7 80 20 100 20 {}
T {clkb} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=clkf dir=out}
L 7 80 40 100 40 {}
T {clkf} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 7 80 60 100 60 {}
T {vdd} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 7 80 80 100 80 {}
T {vss} 75 74 0 1 0.15 0.15 {}
