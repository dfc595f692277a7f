v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 145 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=wclk dir=in}
L 7 -100 0 -80 0 {}
T {wclk} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cap4 dir=in}
L 7 -100 20 -80 20 {}
T {cap4} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cap3 dir=in}
L 7 -100 40 -80 40 {}
T {cap3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cap2 dir=in}
L 7 -100 60 -80 60 {}
T {cap2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cap1 dir=in}
L 7 -100 80 -80 80 {}
T {cap1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cap0 dir=in}
L 7 -100 100 -80 100 {}
T {cap0} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=half dir=in}
L 7 -100 120 -80 120 {}
T {half} -75 114 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=up_rise dir=out}
L 7 80 0 100 0 {}
T {up_rise} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=up_fall dir=out}
L 7 80 20 100 20 {}
T {up_fall} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 7 80 40 100 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 80 60 100 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
