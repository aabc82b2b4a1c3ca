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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim3 dir=in}
L 4 -120 0 -100 0 {}
T {trim3} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=trim2 dir=in}
L 4 -120 20 -100 20 {}
T {trim2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=trim1 dir=in}
L 4 -120 40 -100 40 {}
T {trim1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=trim0 dir=in}
L 4 -120 60 -100 60 {}
T {trim0} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=drvs dir=inout}
L 4 -120 80 -100 80 {}
T {drvs} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=drvr dir=inout}
L 4 -120 100 -100 100 {}
T {drvr} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=t2 dir=inout}
L 4 120 0 100 0 {}
T {t2} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=t1 dir=inout}
L 4 120 20 100 20 {}
T {t1} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=t0 dir=inout}
L 4 120 40 100 40 {}
T {t0} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=tn dir=inout}
L 4 120 60 100 60 {}
T {tn} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vref dir=inout}
L 4 120 80 100 80 {}
T {vref} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vdda dir=inout}
L 4 120 100 100 100 {}
T {vdda} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vss dir=inout}
L 4 120 120 100 120 {}
T {vss} 95 114 0 1 0.2 0.2 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -100 -35 0 0 0.2 0.2 {}
