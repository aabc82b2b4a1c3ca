* schematic copies of cdac for the droop testbench, never part of the product

* the T-switch array as drawn, but from the schematic, so its devices can be probed
.subckt cdac_schematic x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vcm sample sampleb vss
xarray x y z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vss cap_array
xswitchx x vcm vcm sample sampleb vss tswitch
xswitchy y vcm vcm sample sampleb vss tswitch
xswitchz z vcm vcm sample sampleb vss tswitch
.ends

* M1 alone on each node, the same device as in the T-switch
.subckt tswitch_plain node level vcm on onb vss
xm1 node on level vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1113 as=0.1218 pd=1.37 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt cdac_plain x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vcm sample sampleb vss
xarray x y z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vss cap_array
xswitchx x vcm vcm sample sampleb vss tswitch_plain
xswitchy y vcm vcm sample sampleb vss tswitch_plain
xswitchz z vcm vcm sample sampleb vss tswitch_plain
.ends
