v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 280 80 280 {}
L 4 -80 -20 -80 280 {}
L 4 80 -20 80 280 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d9 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=d8 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=d7 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=d6 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=d5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=d4 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=d3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=d2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=d1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=d0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=b9 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=b8 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=b7 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=b6 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=b5 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=b4 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=b3 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=b2 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=b1 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=b0 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=vdac dir=inout}
B 5 97.5 217.5 102.5 222.5 {name=vref dir=inout}
B 5 97.5 237.5 102.5 242.5 {name=vdda dir=inout}
B 5 97.5 257.5 102.5 262.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {d9} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {d8} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {d7} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {d6} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {d5} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {d4} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {d3} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {d2} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {d1} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {d0} -75 174 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {b9} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {b8} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {b7} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {b6} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {b5} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {b4} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {b3} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {b2} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
T {b1} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
T {b0} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
T {vdac} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
T {vref} 75 214 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
T {vdda} 75 234 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
T {vss} 75 254 0 1 0.2 0.2 {}
T {@symname} -40 285 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
