v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage and shoot-through} 460 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=b9}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vref}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=d9}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=b9}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=d9}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=b8}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=vref}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=d8}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=b8}
C {lab_pin.sym} 420 230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=d8}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vref}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=b7}
C {lab_pin.sym} 20 400 0 1 {name=l19 lab=vref}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=d7}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=b7}
C {lab_pin.sym} 420 430 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l24 lab=d7}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=vref}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=b6}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=vref}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=d6}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=b6}
C {lab_pin.sym} 420 630 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l32 lab=d6}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=vref}
C {lab_pin.sym} 20 830 0 1 {name=l34 lab=b5}
C {lab_pin.sym} 20 800 0 1 {name=l35 lab=vref}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=d5}
C {lab_pin.sym} 420 770 0 1 {name=l37 lab=b5}
C {lab_pin.sym} 420 830 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l40 lab=d5}
C {lab_pin.sym} 20 970 0 1 {name=l41 lab=vref}
C {lab_pin.sym} 20 1030 0 1 {name=l42 lab=b4}
C {lab_pin.sym} 20 1000 0 1 {name=l43 lab=vref}
C {lab_pin.sym} -20 1000 0 0 {name=l44 lab=d4}
C {lab_pin.sym} 420 970 0 1 {name=l45 lab=b4}
C {lab_pin.sym} 420 1030 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l48 lab=d4}
C {lab_pin.sym} 20 1170 0 1 {name=l49 lab=vref}
C {lab_pin.sym} 20 1230 0 1 {name=l50 lab=b3}
C {lab_pin.sym} 20 1200 0 1 {name=l51 lab=vref}
C {lab_pin.sym} -20 1200 0 0 {name=l52 lab=d3}
C {lab_pin.sym} 420 1170 0 1 {name=l53 lab=b3}
C {lab_pin.sym} 420 1230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l56 lab=d3}
C {lab_pin.sym} 20 1370 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 20 1430 0 1 {name=l58 lab=b2}
C {lab_pin.sym} 20 1400 0 1 {name=l59 lab=vref}
C {lab_pin.sym} -20 1400 0 0 {name=l60 lab=d2}
C {lab_pin.sym} 420 1370 0 1 {name=l61 lab=b2}
C {lab_pin.sym} 420 1430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l64 lab=d2}
C {lab_pin.sym} 20 1570 0 1 {name=l65 lab=vref}
C {lab_pin.sym} 20 1630 0 1 {name=l66 lab=b1}
C {lab_pin.sym} 20 1600 0 1 {name=l67 lab=vref}
C {lab_pin.sym} -20 1600 0 0 {name=l68 lab=d1}
C {lab_pin.sym} 420 1570 0 1 {name=l69 lab=b1}
C {lab_pin.sym} 420 1630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l72 lab=d1}
C {lab_pin.sym} 20 1770 0 1 {name=l73 lab=vref}
C {lab_pin.sym} 20 1830 0 1 {name=l74 lab=b0}
C {lab_pin.sym} 20 1800 0 1 {name=l75 lab=vref}
C {lab_pin.sym} -20 1800 0 0 {name=l76 lab=d0}
C {lab_pin.sym} 420 1770 0 1 {name=l77 lab=b0}
C {lab_pin.sym} 420 1830 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l80 lab=d0}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d9}
C {ipin.sym} -300 40 0 0 {name=p2 lab=d8}
C {ipin.sym} -300 80 0 0 {name=p3 lab=d7}
C {ipin.sym} -300 120 0 0 {name=p4 lab=d6}
C {ipin.sym} -300 160 0 0 {name=p5 lab=d5}
C {ipin.sym} -300 200 0 0 {name=p6 lab=d4}
C {ipin.sym} -300 240 0 0 {name=p7 lab=d3}
C {ipin.sym} -300 280 0 0 {name=p8 lab=d2}
C {ipin.sym} -300 320 0 0 {name=p9 lab=d1}
C {ipin.sym} -300 360 0 0 {name=p10 lab=d0}
C {opin.sym} -300 400 0 0 {name=p11 lab=b9}
C {opin.sym} -300 440 0 0 {name=p12 lab=b8}
C {opin.sym} -300 480 0 0 {name=p13 lab=b7}
C {opin.sym} -300 520 0 0 {name=p14 lab=b6}
C {opin.sym} -300 560 0 0 {name=p15 lab=b5}
C {opin.sym} -300 600 0 0 {name=p16 lab=b4}
C {opin.sym} -300 640 0 0 {name=p17 lab=b3}
C {opin.sym} -300 680 0 0 {name=p18 lab=b2}
C {opin.sym} -300 720 0 0 {name=p19 lab=b1}
C {opin.sym} -300 760 0 0 {name=p20 lab=b0}
C {iopin.sym} -300 800 0 0 {name=p21 lab=vref}
C {iopin.sym} -300 840 0 0 {name=p22 lab=vss}
