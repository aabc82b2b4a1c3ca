v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M4[9:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long, low leakage} 340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5[9:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long, low leakage} 340 110 0 0 0.2 0.2 {}
N 100 0 240 0 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
N 240 -100 240 100 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
N 240 -100 280 -100 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
N 240 100 280 100 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
N 320 -400 320 -130 {lab=vdda}
N 320 130 320 400 {lab=vss}
N 320 -70 320 0 {lab=d9_n,d8_n,d7_n,d6_n,d5_n,d4_n,d3_n,d2_n,d1_n,d0_n}
N 320 0 320 70 {lab=d9_n,d8_n,d7_n,d6_n,d5_n,d4_n,d3_n,d2_n,d1_n,d0_n}
N 320 0 400 0 {lab=d9_n,d8_n,d7_n,d6_n,d5_n,d4_n,d3_n,d2_n,d1_n,d0_n}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M1[9:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through;
passes vref, barely conducts at vcm} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2[9:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M3[9:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the plate to vdac at vcm in the fine range;
in 455 us even the msb plate settles through it;
long, since a faster return of the plates lifts drvs further in the drive's gap} 840 -250 0 0 0.2 0.2 {}
N 100 -400 1000 -400 {lab=vdda}
N 500 -300 1000 -300 {lab=vdac}
N 100 400 1000 400 {lab=vss}
N 620 -300 620 -130 {lab=vdac}
N 620 -70 620 0 {lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
N 620 0 620 70 {lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
N 620 130 620 400 {lab=vss}
N 820 -300 820 -230 {lab=vdac}
N 820 -170 820 0 {lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
N 620 0 1000 0 {lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 400 0 0 1 {name=l2 lab=d9_n,d8_n,d7_n,d6_n,d5_n,d4_n,d3_n,d2_n,d1_n,d0_n}
C {lab_pin.sym} 580 -100 0 0 {name=l3 lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 580 100 0 0 {name=l4 lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 780 -200 0 0 {name=l5 lab=d9_n,d8_n,d7_n,d6_n,d5_n,d4_n,d3_n,d2_n,d1_n,d0_n}
C {lab_pin.sym} 1000 0 0 1 {name=l6 lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
C {lab_pin.sym} 100 -400 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 500 -300 0 0 {name=l8 lab=vdac}
C {lab_pin.sym} 100 400 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 320 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vref}
C {lab_pin.sym} 620 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l14 lab=vss}
T {vdac never exceeds vref, so the plate pfets' wells on vref are never forward biased} 500 -360 0 0 0.2 0.2 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=d9}
C {ipin.sym} -200 -140 0 0 {name=p2 lab=d8}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=d7}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=d6}
C {ipin.sym} -200 -20 0 0 {name=p5 lab=d5}
C {ipin.sym} -200 20 0 0 {name=p6 lab=d4}
C {ipin.sym} -200 60 0 0 {name=p7 lab=d3}
C {ipin.sym} -200 100 0 0 {name=p8 lab=d2}
C {ipin.sym} -200 140 0 0 {name=p9 lab=d1}
C {ipin.sym} -200 180 0 0 {name=p10 lab=d0}
C {opin.sym} 1200 -180 0 0 {name=p11 lab=b9}
C {opin.sym} 1200 -140 0 0 {name=p12 lab=b8}
C {opin.sym} 1200 -100 0 0 {name=p13 lab=b7}
C {opin.sym} 1200 -60 0 0 {name=p14 lab=b6}
C {opin.sym} 1200 -20 0 0 {name=p15 lab=b5}
C {opin.sym} 1200 20 0 0 {name=p16 lab=b4}
C {opin.sym} 1200 60 0 0 {name=p17 lab=b3}
C {opin.sym} 1200 100 0 0 {name=p18 lab=b2}
C {opin.sym} 1200 140 0 0 {name=p19 lab=b1}
C {opin.sym} 1200 180 0 0 {name=p20 lab=b0}
C {iopin.sym} 1200 240 0 0 {name=p21 lab=vdac}
C {iopin.sym} 1200 280 0 0 {name=p22 lab=vref}
C {iopin.sym} 1200 320 0 0 {name=p23 lab=vdda}
C {iopin.sym} 1200 360 0 0 {name=p24 lab=vss}
