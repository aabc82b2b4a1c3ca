v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M1[9:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M2[9:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 360 100 0 0 0.2 0.2 {}
N 320 -200 320 -110 {lab=vref}
N 100 -200 560 -200 {lab=vref}
N 320 110 320 200 {lab=vss}
N 100 200 560 200 {lab=vss}
N 320 -50 320 50 {lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
N 320 0 520 0 {lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
N 280 -80 240 -80 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
N 240 -80 240 80 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
N 240 80 280 80 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
N 140 0 240 0 {lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 140 0 0 0 {name=l1 lab=d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 520 0 0 1 {name=l2 lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
C {lab_pin.sym} 100 -200 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 100 200 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l5 lab=vref}
C {lab_pin.sym} 320 80 0 1 {name=l6 lab=vss}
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
C {opin.sym} 800 -180 0 0 {name=p11 lab=b9}
C {opin.sym} 800 -140 0 0 {name=p12 lab=b8}
C {opin.sym} 800 -100 0 0 {name=p13 lab=b7}
C {opin.sym} 800 -60 0 0 {name=p14 lab=b6}
C {opin.sym} 800 -20 0 0 {name=p15 lab=b5}
C {opin.sym} 800 20 0 0 {name=p16 lab=b4}
C {opin.sym} 800 60 0 0 {name=p17 lab=b3}
C {opin.sym} 800 100 0 0 {name=p18 lab=b2}
C {opin.sym} 800 140 0 0 {name=p19 lab=b1}
C {opin.sym} 800 180 0 0 {name=p20 lab=b0}
C {iopin.sym} 800 240 0 0 {name=p21 lab=vref}
C {iopin.sym} 800 280 0 0 {name=p22 lab=vss}
