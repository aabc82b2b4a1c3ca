v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=node}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {passes vcm in 455 us at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=on}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=level}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
T {in series with M1, same size} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 460 0 0 1 {name=l10 lab=onb}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
T {holds mid only, minimum} 520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 720 0 0 0 {name=D1 model=diode_pd2nw_05v5 area=0.1247 perim=1.44 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=node}
C {lab_pin.sym} 720 -30 0 1 {name=l14 lab=vdda}
T {0.29 x 0.43 p+, its leakage cancels the n+ drain of M1 at ff_hot} 760 40 0 0 0.2 0.2 {}
T {rs_int=0 because the kit scales the series resistance to nanoohms,\nwhich stalls the solver at abstol=1e-15 while the switch is on} 760 70 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=level}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=onb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
