* plain-switch copy of cdac for the droop testbench, never part of the product
* M1 alone on each node, the same device as in the T-switch
.subckt tswitch_plain node level vcm on onb vss
xm1 node on level vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt cdac_plain x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr vcm sample sampleb vss
xarray x y z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr vss cap_array

xswitchx x vcm vcm sample sampleb vss tswitch_plain
xswitchy y vcm vcm sample sampleb vss tswitch_plain
xswitchz z vcm vcm sample sampleb vss tswitch_plain

* same wire loads as cdac
cwirex x vss 10f
cwirey y vss 5f
cwirez z vss 5f
cwireb9 b9 vss 16f
cwireb8 b8 vss 8f
cwireb7 b7 vss 4f
cwireb6 b6 vss 2f
cwireb5 b5 vss 2f
cwireb4 b4 vss 16f
cwireb3 b3 vss 8f
cwireb2 b2 vss 4f
cwireb1 b1 vss 2f
cwireb0 b0 vss 2f
cwiredrvs drvs vss 5f
cwiredrvr drvr vss 25f
.ends
