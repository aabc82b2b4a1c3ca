.subckt cdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr vcm sample sampleb vss
* array
xarray x y z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr vss cap_array

* sampling switches
xswitchx x vcm vcm sample sampleb vss tswitch
xswitchy y vcm vcm sample sampleb vss tswitch
xswitchz z vcm vcm sample sampleb vss tswitch

* estimated wire loads
* plain capacitors stand in for routing until the array is drawn and extracted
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
