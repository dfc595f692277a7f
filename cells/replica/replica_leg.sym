v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -140 100 -140 100 140 -100 140 -100 -140 {}
T {@symname} -100 160 0 0 0.15 0.15 {}
T {@name} -100 144 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=d dir=in}
L 7 -120 -120 -100 -120 {}
T {d} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=half dir=in}
L 7 -120 -80 -100 -80 {}
T {half} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=half_b dir=in}
L 7 -120 -60 -100 -60 {}
T {half_b} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=cap4 dir=in}
L 7 -120 -20 -100 -20 {}
T {cap4} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=cap3 dir=in}
L 7 -120 0 -100 0 {}
T {cap3} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=cap2 dir=in}
L 7 -120 20 -100 20 {}
T {cap2} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cap1 dir=in}
L 7 -120 40 -100 40 {}
T {cap1} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=cap0 dir=in}
L 7 -120 60 -100 60 {}
T {cap0} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=v dir=inout}
L 7 100 0 120 0 {}
T {v} 95 -6 0 1 0.15 0.15 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=vdd dir=inout}
L 7 -20 -160 -20 -140 {}
T {vdd} -26 -136 0 0 0.15 0.15 {}
B 5 17.5 -162.5 22.5 -157.5 {name=vss dir=inout}
L 7 20 -160 20 -140 {}
T {vss} 12 -136 0 0 0.15 0.15 {}
