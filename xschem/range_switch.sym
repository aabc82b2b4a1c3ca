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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fine dir=in}
L 4 -100 0 -80 0 {}
T {fine} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=coarse dir=in}
L 4 -100 20 -80 20 {}
T {coarse} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdac dir=out}
L 4 80 0 100 0 {}
T {vdac} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdrv dir=out}
L 4 80 20 100 20 {}
T {vdrv} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vref dir=inout}
L 4 80 40 100 40 {}
T {vref} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vcm dir=inout}
L 4 80 60 100 60 {}
T {vcm} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vdda dir=inout}
L 4 80 80 100 80 {}
T {vdda} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
