v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -80 20 -80 {lab=node}
N 20 -80 20 -30 {lab=node}
N 20 30 20 130 {lab=mid}
N 20 80 220 80 {lab=mid}
N 220 80 220 130 {lab=mid}
N 20 190 20 240 {lab=level}
N -160 240 20 240 {lab=level}
N 220 190 220 240 {lab=vcm}
N 220 240 400 240 {lab=vcm}
N -160 320 400 320 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1113 as=0.1218 pd=1.37 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {narrowest device the kit draws; its node-side drain
is drawn 0.265 um long, the least that licon.11, licon.5
and poly.7 allow, to cut the junction that sets the droop;
with M2 about 3.5 Mohm at ss_cold, so 29 us on X
and 16 time constants in the 455 us sample} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1's W and L} -140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds mid only} 240 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=on}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l3 lab=on}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 180 160 0 0 {name=l5 lab=onb}
C {lab_pin.sym} 220 160 0 1 {name=l6 lab=vss}
C {iopin.sym} -160 -80 0 1 {name=p1 lab=node}
C {ipin.sym} -160 240 0 0 {name=p2 lab=level}
C {ipin.sym} 400 240 0 1 {name=p3 lab=vcm}
C {ipin.sym} -160 0 0 0 {name=p4 lab=on}
C {ipin.sym} -160 40 0 0 {name=p5 lab=onb}
C {iopin.sym} -160 320 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -160 0 0 1 {name=l7 lab=on}
C {lab_pin.sym} -160 40 0 1 {name=l8 lab=onb}
C {lab_wire.sym} 120 80 0 0 {name=l9 sig_type=std_logic lab=mid}
