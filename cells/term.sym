v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 40 -80 40 -80 -20 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 45 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=pad dir=inout}
L 7 80 0 100 0 {}
T {pad} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=odt_n dir=in}
L 7 -100 0 -80 0 {}
T {odt_n} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vddq dir=inout}
L 7 80 20 100 20 {}
T {vddq} 75 14 0 1 0.15 0.15 {}
