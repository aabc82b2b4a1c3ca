v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=x dir=inout}
L 4 -120 0 -100 0 {}
T {x} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=y dir=inout}
L 4 -120 20 -100 20 {}
T {y} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=z dir=inout}
L 4 -120 40 -100 40 {}
T {z} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=b9 dir=in}
L 4 -120 60 -100 60 {}
T {b9} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=b8 dir=in}
L 4 -120 80 -100 80 {}
T {b8} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=b7 dir=in}
L 4 -120 100 -100 100 {}
T {b7} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=b6 dir=in}
L 4 -120 120 -100 120 {}
T {b6} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=b5 dir=in}
L 4 -120 140 -100 140 {}
T {b5} -95 134 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=b4 dir=in}
L 4 120 0 100 0 {}
T {b4} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=b3 dir=in}
L 4 120 20 100 20 {}
T {b3} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=b2 dir=in}
L 4 120 40 100 40 {}
T {b2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=b1 dir=in}
L 4 120 60 100 60 {}
T {b1} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=b0 dir=in}
L 4 120 80 100 80 {}
T {b0} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=drvs dir=in}
L 4 120 100 100 100 {}
T {drvs} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=drvr dir=in}
L 4 120 120 100 120 {}
T {drvr} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=t2 dir=in}
L 4 120 140 100 140 {}
T {t2} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=t1 dir=in}
L 4 120 160 100 160 {}
T {t1} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=t0 dir=in}
L 4 120 180 100 180 {}
T {t0} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=tn dir=in}
L 4 120 200 100 200 {}
T {tn} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=vss dir=inout}
L 4 120 220 100 220 {}
T {vss} 95 214 0 1 0.2 0.2 {}
T {@symname} -60 245 0 0 0.25 0.25 {}
T {@name} -100 -35 0 0 0.2 0.2 {}
