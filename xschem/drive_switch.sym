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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=drive dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=drvs dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=drvr dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vdrv dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vref dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=vdda dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {drive} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {drvs} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {drvr} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vdrv} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {vref} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {vdda} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
