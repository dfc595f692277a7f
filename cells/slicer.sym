v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 240 -80 240 -80 -20 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 245 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 7 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 7 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
L 7 80 0 100 0 {}
T {q} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=qn dir=out}
L 7 80 20 100 20 {}
T {qn} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=thr7 dir=in}
L 7 -100 60 -80 60 {}
T {thr7} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=thr6 dir=in}
L 7 -100 80 -80 80 {}
T {thr6} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=thr5 dir=in}
L 7 -100 100 -80 100 {}
T {thr5} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=thr4 dir=in}
L 7 -100 120 -80 120 {}
T {thr4} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=thr3 dir=in}
L 7 -100 140 -80 140 {}
T {thr3} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=thr2 dir=in}
L 7 -100 160 -80 160 {}
T {thr2} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=thr1 dir=in}
L 7 -100 180 -80 180 {}
T {thr1} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=thr0 dir=in}
L 7 -100 200 -80 200 {}
T {thr0} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=nbias dir=in}
L 7 -100 220 -80 220 {}
T {nbias} -75 214 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 7 80 40 100 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 80 60 100 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
