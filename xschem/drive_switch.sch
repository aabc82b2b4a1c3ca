v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 140 110 0 0 0.2 0.2 {}
N 0 0 80 0 {lab=drive}
N 80 -100 80 0 {lab=drive}
N 80 0 80 100 {lab=drive}
N 120 -300 120 -130 {lab=vdda}
N 120 130 120 300 {lab=vss}
N 120 -70 120 0 {lab=drive_n}
N 120 0 120 70 {lab=drive_n}
N 120 0 180 0 {lab=drive_n}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3[1:0] W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M4[1:0] W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, swap starts early} 340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5[1:0] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {held off, its leakage pins the stack node at vdda while both inputs are high;
wide enough to outleak the 0.5 um pfet below it at ss_cold} 540 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6[1:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M7[1:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, swap starts early} 500 110 0 0 0.2 0.2 {}
N 220 0 240 0 {lab=drive_n,drive}
N 240 -200 240 0 {lab=drive_n,drive}
N 240 0 240 100 {lab=drive_n,drive}
N 240 -200 280 -200 {lab=drive_n,drive}
N 240 100 280 100 {lab=drive_n,drive}
N 260 -100 280 -100 {lab=drvr_high_on,drvs_high_on}
N 320 -300 320 -230 {lab=vdda}
N 520 -300 520 -230 {lab=vdda}
N 320 -170 320 -150 {lab=nor_s,nor_r}
N 320 -150 320 -130 {lab=nor_s,nor_r}
N 320 -150 520 -150 {lab=nor_s,nor_r}
N 520 -170 520 -150 {lab=nor_s,nor_r}
N 320 -70 320 0 {lab=drvs_high_raw,drvr_high_raw}
N 320 0 320 70 {lab=drvs_high_raw,drvr_high_raw}
N 320 0 480 0 {lab=drvs_high_raw,drvr_high_raw}
N 480 0 480 70 {lab=drvs_high_raw,drvr_high_raw}
N 480 0 600 0 {lab=drvs_high_raw,drvr_high_raw}
N 600 0 680 0 {lab=drvs_high_raw,drvr_high_raw}
N 320 130 320 300 {lab=vss}
N 480 130 480 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M8[1:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M9[1:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10[1:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M11[1:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, keeps the gap brief} 940 110 0 0 0.2 0.2 {}
N 680 -100 680 0 {lab=drvs_high_raw,drvr_high_raw}
N 680 0 680 100 {lab=drvs_high_raw,drvr_high_raw}
N 720 -300 720 -130 {lab=vdda}
N 720 130 720 300 {lab=vss}
N 720 -70 720 0 {lab=drvs_high_off,drvr_high_off}
N 720 0 720 70 {lab=drvs_high_off,drvr_high_off}
N 880 -100 880 0 {lab=drvs_high_off,drvr_high_off}
N 880 0 880 100 {lab=drvs_high_off,drvr_high_off}
N 920 -300 920 -130 {lab=vdda}
N 920 130 920 300 {lab=vss}
N 920 -70 920 0 {lab=drvs_high_on,drvr_high_on}
N 920 0 920 70 {lab=drvs_high_on,drvr_high_on}
N 720 0 800 0 {lab=drvs_high_off,drvr_high_off}
N 800 0 880 0 {lab=drvs_high_off,drvr_high_off}
N 920 0 1000 0 {lab=drvs_high_on,drvr_high_on}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M12 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four times the drvr switch, so drvs rises as drvr and the msb plate fall} 1240 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice the drvr switch, so drvs falls no faster than drvr rises} 1240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel for leakage} 1440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {an nfet alone passes ground} 1440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M16[1:0] W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {completes the transmission gate; carries the swap alone when vdrv is vcm} 1640 -190 0 0 0.2 0.2 {}
N 1220 -420 1220 -230 {lab=vdrv}
N 1220 130 1220 300 {lab=vss}
N 1220 -170 1220 0 {lab=drvs}
N 1220 0 1220 70 {lab=drvs}
N 1220 0 1300 0 {lab=drvs}
N 1420 -420 1420 -230 {lab=vdrv}
N 1420 130 1420 300 {lab=vss}
N 1420 -170 1420 0 {lab=drvr}
N 1420 0 1420 70 {lab=drvr}
N 1420 0 1500 0 {lab=drvr}
N 1620 -420 1620 -230 {lab=vdrv}
N 40 -300 1000 -300 {lab=vdda}
N 1100 -420 1640 -420 {lab=vdrv}
N 40 300 1640 300 {lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l1 lab=drive_n}
C {lab_pin.sym} 120 -100 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=drive_n,drive}
C {lab_pin.sym} 260 -100 0 0 {name=l5 lab=drvr_high_on,drvs_high_on}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=drvr_high_on,drvs_high_on}
C {lab_pin.sym} 520 -150 0 1 {name=l7 lab=nor_s,nor_r}
C {lab_pin.sym} 480 -200 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 520 -200 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 600 0 0 1 {name=l10 lab=drvs_high_raw,drvr_high_raw}
C {lab_pin.sym} 320 -200 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 320 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 920 100 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l19 lab=drvs_high_off,drvr_high_off}
C {lab_pin.sym} 1000 0 0 1 {name=l20 lab=drvs_high_on,drvr_high_on}
C {lab_pin.sym} 1180 -200 0 0 {name=l21 lab=drvs_high_off}
C {lab_pin.sym} 1180 100 0 0 {name=l22 lab=drvr_high_on}
C {lab_pin.sym} 1220 -200 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 1220 100 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1380 -200 0 0 {name=l25 lab=drvr_high_off}
C {lab_pin.sym} 1380 100 0 0 {name=l26 lab=drvs_high_on}
C {lab_pin.sym} 1420 -200 0 1 {name=l27 lab=vref}
C {lab_pin.sym} 1420 100 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1620 -170 0 1 {name=l29 lab=drvs,drvr}
C {lab_pin.sym} 1580 -200 0 0 {name=l30 lab=drvs_high_on,drvr_high_on}
C {lab_pin.sym} 1620 -200 0 1 {name=l31 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p1 lab=drive}
C {iopin.sym} 1300 0 0 0 {name=p2 lab=drvs}
C {iopin.sym} 1500 0 0 0 {name=p3 lab=drvr}
C {iopin.sym} 1100 -420 2 0 {name=p4 lab=vdrv}
C {iopin.sym} 1100 -480 2 0 {name=p7 lab=vref}
C {iopin.sym} 40 -300 2 0 {name=p5 lab=vdda}
C {iopin.sym} 40 300 2 0 {name=p6 lab=vss}
T {vdrv is vref or vcm, so the wells of the high-side pfets sit on vref, never below their sources} 1100 -460 0 0 0.2 0.2 {}
