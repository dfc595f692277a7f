v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 400 -80 400 -80 -20 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 405 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=de dir=in}
L 7 -100 0 -80 0 {}
T {de} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=do dir=in}
L 7 -100 20 -80 20 {}
T {do} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 7 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=clkb dir=in}
L 7 -100 60 -80 60 {}
T {clkb} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=clkf dir=in}
L 7 -100 80 -80 80 {}
T {clkf} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=slip dir=in}
L 7 -100 100 -80 100 {}
T {slip} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=swap dir=in}
L 7 -100 120 -80 120 {}
T {swap} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=rst_n dir=in}
L 7 -100 140 -80 140 {}
T {rst_n} -75 134 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=word15 dir=out}
L 7 80 0 100 0 {}
T {word15} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=word14 dir=out}
L 7 80 20 100 20 {}
T {word14} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=word13 dir=out}
L 7 80 40 100 40 {}
T {word13} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=word12 dir=out}
L 7 80 60 100 60 {}
T {word12} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=word11 dir=out}
L 7 80 80 100 80 {}
T {word11} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=word10 dir=out}
L 7 80 100 100 100 {}
T {word10} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=word9 dir=out}
L 7 80 120 100 120 {}
T {word9} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=word8 dir=out}
L 7 80 140 100 140 {}
T {word8} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=word7 dir=out}
L 7 80 160 100 160 {}
T {word7} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=word6 dir=out}
L 7 80 180 100 180 {}
T {word6} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=word5 dir=out}
L 7 80 200 100 200 {}
T {word5} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=word4 dir=out}
L 7 80 220 100 220 {}
T {word4} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=word3 dir=out}
L 7 80 240 100 240 {}
T {word3} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=word2 dir=out}
L 7 80 260 100 260 {}
T {word2} 75 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=word1 dir=out}
L 7 80 280 100 280 {}
T {word1} 75 274 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=word0 dir=out}
L 7 80 300 100 300 {}
T {word0} 75 294 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=wclk_rx dir=out}
L 7 80 320 100 320 {}
T {wclk_rx} 75 314 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=wclk_q dir=out}
L 7 80 340 100 340 {}
T {wclk_q} 75 334 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=vdd dir=inout}
L 7 80 360 100 360 {}
T {vdd} 75 354 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=vss dir=inout}
L 7 80 380 100 380 {}
T {vss} 75 374 0 1 0.15 0.15 {}
