v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -80 {}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {clk} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
L 4 -80 60 -60 60 {}
T {rst_n} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst_n dir=in}
L 4 -80 100 -60 100 {}
T {fine} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=fine dir=in}
L 4 60 -40 80 -40 {}
T {out} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {vdda} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdda dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.25 0.25 {}
