.subckt cdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vcm sample sampleb vss
* array
xarray x y z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vss cap_array

* sampling switches
xswitchx x vcm vcm sample sampleb vss tswitch
xswitchy y vcm vcm sample sampleb vss tswitch
xswitchz z vcm vcm sample sampleb vss tswitch
.ends
