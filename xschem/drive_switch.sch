v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 1260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 1260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M19 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four times the drvr switch, so drvs rises as drvr and the msb plate fall} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {completes the transmission gate} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {an nfet alone passes ground} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice the drvr switch, so drvs falls no faster than drvr rises} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes vref, long channel for leakage} 860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {completes the transmission gate} 1260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {held off, its leakage pins the stack node at vdda while both inputs are high} 1660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {held off, its leakage pins the stack node at vdda while both inputs are high} 1660 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 1620 30 0 1 {name=l98 lab=nor_s}
C {lab_pin.sym} 1620 0 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 1580 0 0 0 {name=l100 lab=vdda}
C {lab_pin.sym} 1620 370 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 1620 430 0 1 {name=l102 lab=nor_r}
C {lab_pin.sym} 1620 400 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 1580 400 0 0 {name=l104 lab=vdda}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=drive_n}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=drive}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=drive_n}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=drive}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=nor_s}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=drive_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=nor_s}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=drvs_high_raw}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=drvr_high_on}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=drvs_high_raw}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=drive_n}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=drvs_high_raw}
C {lab_pin.sym} 420 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=drvr_high_on}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 820 230 0 1 {name=l26 lab=drvs_high_off}
C {lab_pin.sym} 820 200 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=drvs_high_raw}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=drvs_high_off}
C {lab_pin.sym} 1220 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=drvs_high_raw}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=drvs_high_on}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=drvs_high_off}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=drvs_high_on}
C {lab_pin.sym} 420 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=drvs_high_off}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 820 430 0 1 {name=l42 lab=nor_r}
C {lab_pin.sym} 820 400 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 780 400 0 0 {name=l44 lab=drive}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=nor_r}
C {lab_pin.sym} 1220 430 0 1 {name=l46 lab=drvr_high_raw}
C {lab_pin.sym} 1220 400 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=drvs_high_on}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=drvr_high_raw}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=drive}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=drvr_high_raw}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=drvs_high_on}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=drvr_high_off}
C {lab_pin.sym} 820 600 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 780 600 0 0 {name=l60 lab=drvr_high_raw}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=drvr_high_off}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=drvr_high_raw}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 20 830 0 1 {name=l66 lab=drvr_high_on}
C {lab_pin.sym} 20 800 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=drvr_high_off}
C {lab_pin.sym} 420 770 0 1 {name=l69 lab=drvr_high_on}
C {lab_pin.sym} 420 830 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l72 lab=drvr_high_off}
C {lab_pin.sym} 820 770 0 1 {name=l73 lab=vref}
C {lab_pin.sym} 820 830 0 1 {name=l74 lab=drvs}
C {lab_pin.sym} 820 800 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 780 800 0 0 {name=l76 lab=drvs_high_off}
C {lab_pin.sym} 1220 770 0 1 {name=l77 lab=drvs}
C {lab_pin.sym} 1220 830 0 1 {name=l78 lab=vref}
C {lab_pin.sym} 1220 800 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l80 lab=drvs_high_on}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=drvr}
C {lab_pin.sym} 20 1030 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l84 lab=drvs_high_on}
C {lab_pin.sym} 420 970 0 1 {name=l85 lab=drvs}
C {lab_pin.sym} 420 1030 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=drvr_high_on}
C {lab_pin.sym} 820 970 0 1 {name=l89 lab=vref}
C {lab_pin.sym} 820 1030 0 1 {name=l90 lab=drvr}
C {lab_pin.sym} 820 1000 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 780 1000 0 0 {name=l92 lab=drvr_high_off}
C {lab_pin.sym} 1220 970 0 1 {name=l93 lab=drvr}
C {lab_pin.sym} 1220 1030 0 1 {name=l94 lab=vref}
C {lab_pin.sym} 1220 1000 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l96 lab=drvr_high_on}
C {ipin.sym} -300 0 0 0 {name=p1 lab=drive}
C {iopin.sym} -300 40 0 0 {name=p2 lab=drvs}
C {iopin.sym} -300 80 0 0 {name=p3 lab=drvr}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
