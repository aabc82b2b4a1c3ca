v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=trim3}
N -300 -60 -240 -60 {lab=trim3}
C {lab_pin.sym} -240 -60 0 1 {name=l1 lab=trim3}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=trim2}
N -300 -20 -240 -20 {lab=trim2}
C {lab_pin.sym} -240 -20 0 1 {name=l2 lab=trim2}
C {ipin.sym} -300 20 0 0 {name=p3 lab=trim1}
N -300 20 -240 20 {lab=trim1}
C {lab_pin.sym} -240 20 0 1 {name=l3 lab=trim1}
C {ipin.sym} -300 60 0 0 {name=p4 lab=trim0}
N -300 60 -240 60 {lab=trim0}
C {lab_pin.sym} -240 60 0 1 {name=l4 lab=trim0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=vdda}
T {minimum width, 0.5 um long for leakage} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
T {as M1} 40 110 0 0 0.2 0.2 {}
N -20 -100 -20 0 {lab=trim3}
N -20 0 -20 100 {lab=trim3}
N -60 0 -20 0 {lab=trim3}
C {lab_pin.sym} -60 0 0 0 {name=l7 lab=trim3}
N 20 -130 20 -400 {lab=vdda}
N 20 130 20 400 {lab=vss}
N 20 -70 20 0 {lab=trim3_n}
N 20 0 20 70 {lab=trim3_n}
N 20 0 80 0 {lab=trim3_n}
C {lab_pin.sym} 80 0 0 1 {name=l8 lab=trim3_n}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l9 lab=vdda}
T {as M1} 240 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l10 lab=vss}
T {as M2} 240 110 0 0 0.2 0.2 {}
N 180 -100 180 0 {lab=trim3_n}
N 180 0 180 100 {lab=trim3_n}
N 140 0 180 0 {lab=trim3_n}
C {lab_pin.sym} 140 0 0 0 {name=l11 lab=trim3_n}
N 220 -130 220 -400 {lab=vdda}
N 220 130 220 400 {lab=vss}
N 220 -70 220 0 {lab=trim3_p}
N 220 0 220 70 {lab=trim3_p}
N 220 0 280 0 {lab=trim3_p}
C {lab_pin.sym} 280 0 0 1 {name=l12 lab=trim3_p}
T {sn low: plate on drvs} 480 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -100 0 0 {name=M5[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -100 0 0 {name=l13 lab=trim3}
C {lab_pin.sym} 460 -100 0 1 {name=l14 lab=vdda}
T {as M1} 480 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M6[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l15 lab=trim2,trim1,trim0}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=vdda}
T {as M1} 640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=M7[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 100 0 0 {name=l17 lab=trim3}
C {lab_pin.sym} 460 100 0 1 {name=l18 lab=vss}
T {as M2} 480 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 220 0 0 {name=M8[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l19 lab=trim2,trim1,trim0}
C {lab_pin.sym} 460 220 0 1 {name=l20 lab=vss}
T {as M2} 480 230 0 0 0.2 0.2 {}
N 460 -130 460 -400 {lab=vdda}
N 620 -130 620 -400 {lab=vdda}
N 460 -70 460 0 {lab=sn2,sn1,sn0}
N 620 -70 620 0 {lab=sn2,sn1,sn0}
N 460 0 620 0 {lab=sn2,sn1,sn0}
N 460 0 460 70 {lab=sn2,sn1,sn0}
N 620 0 700 0 {lab=sn2,sn1,sn0}
C {lab_pin.sym} 700 0 0 1 {name=l21 lab=sn2,sn1,sn0}
N 460 130 460 190 {lab=nand_mid2,nand_mid1,nand_mid0}
C {lab_pin.sym} 460 160 0 1 {name=l22 lab=nand_mid2,nand_mid1,nand_mid0}
N 460 250 460 400 {lab=vss}
T {r high: plate on drvr} 1000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -220 0 0 {name=M9[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -220 0 0 {name=l23 lab=trim3}
C {lab_pin.sym} 980 -220 0 1 {name=l24 lab=vdda}
T {as M1} 1000 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=M10[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -100 0 0 {name=l25 lab=trim2,trim1,trim0}
C {lab_pin.sym} 980 -100 0 1 {name=l26 lab=vdda}
T {as M1} 1000 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=M11[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 100 0 0 {name=l27 lab=trim3}
C {lab_pin.sym} 980 100 0 1 {name=l28 lab=vss}
T {as M2} 1000 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M12[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 100 0 0 {name=l29 lab=trim2,trim1,trim0}
C {lab_pin.sym} 1140 100 0 1 {name=l30 lab=vss}
T {as M2} 1160 110 0 0 0.2 0.2 {}
N 980 -250 980 -400 {lab=vdda}
N 980 -190 980 -130 {lab=nor_mid2,nor_mid1,nor_mid0}
C {lab_pin.sym} 980 -160 0 1 {name=l31 lab=nor_mid2,nor_mid1,nor_mid0}
N 980 -70 980 0 {lab=r2,r1,r0}
N 980 0 980 70 {lab=r2,r1,r0}
N 980 0 1140 0 {lab=r2,r1,r0}
N 1140 0 1140 70 {lab=r2,r1,r0}
N 1140 0 1220 0 {lab=r2,r1,r0}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=r2,r1,r0}
N 980 130 980 400 {lab=vss}
N 1140 130 1140 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -100 0 0 {name=M13[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -100 0 1 {name=l33 lab=vdda}
T {as M1} 1520 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 100 0 0 {name=M14[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 100 0 1 {name=l34 lab=vss}
T {as M2} 1520 110 0 0 0.2 0.2 {}
N 1460 -100 1460 0 {lab=sn2,sn1,sn0}
N 1460 0 1460 100 {lab=sn2,sn1,sn0}
N 1420 0 1460 0 {lab=sn2,sn1,sn0}
C {lab_pin.sym} 1420 0 0 0 {name=l35 lab=sn2,sn1,sn0}
N 1500 -130 1500 -400 {lab=vdda}
N 1500 130 1500 400 {lab=vss}
N 1500 -70 1500 0 {lab=s2,s1,s0}
N 1500 0 1500 70 {lab=s2,s1,s0}
N 1500 0 1560 0 {lab=s2,s1,s0}
C {lab_pin.sym} 1560 0 0 1 {name=l36 lab=s2,s1,s0}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -100 0 0 {name=M15[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -100 0 1 {name=l37 lab=vdda}
T {as M1} 1720 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=M16[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 100 0 1 {name=l38 lab=vss}
T {as M2} 1720 110 0 0 0.2 0.2 {}
N 1660 -100 1660 0 {lab=r2,r1,r0}
N 1660 0 1660 100 {lab=r2,r1,r0}
N 1620 0 1660 0 {lab=r2,r1,r0}
C {lab_pin.sym} 1620 0 0 0 {name=l39 lab=r2,r1,r0}
N 1700 -130 1700 -400 {lab=vdda}
N 1700 130 1700 400 {lab=vss}
N 1700 -70 1700 0 {lab=rn2,rn1,rn0}
N 1700 0 1700 70 {lab=rn2,rn1,rn0}
N 1700 0 1760 0 {lab=rn2,rn1,rn0}
C {lab_pin.sym} 1760 0 0 1 {name=l40 lab=rn2,rn1,rn0}
T {g high: plate on vss} 1960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -220 0 0 {name=M17[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -220 0 0 {name=l41 lab=s2,s1,s0}
C {lab_pin.sym} 1940 -220 0 1 {name=l42 lab=vdda}
T {as M1} 1960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -100 0 0 {name=M18[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -100 0 0 {name=l43 lab=r2,r1,r0}
C {lab_pin.sym} 1940 -100 0 1 {name=l44 lab=vdda}
T {as M1} 1960 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=M19[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 100 0 0 {name=l45 lab=s2,s1,s0}
C {lab_pin.sym} 1940 100 0 1 {name=l46 lab=vss}
T {as M2} 1960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=M20[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 100 0 0 {name=l47 lab=r2,r1,r0}
C {lab_pin.sym} 2100 100 0 1 {name=l48 lab=vss}
T {as M2} 2120 110 0 0 0.2 0.2 {}
N 1940 -250 1940 -400 {lab=vdda}
N 1940 -190 1940 -130 {lab=ground_mid2,ground_mid1,ground_mid0}
C {lab_pin.sym} 1940 -160 0 1 {name=l49 lab=ground_mid2,ground_mid1,ground_mid0}
N 1940 -70 1940 0 {lab=g2,g1,g0}
N 1940 0 1940 70 {lab=g2,g1,g0}
N 1940 0 2100 0 {lab=g2,g1,g0}
N 2100 0 2100 70 {lab=g2,g1,g0}
N 2100 0 2180 0 {lab=g2,g1,g0}
C {lab_pin.sym} 2180 0 0 1 {name=l50 lab=g2,g1,g0}
N 1940 130 1940 400 {lab=vss}
N 2100 130 2100 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=M21[2:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -100 0 0 {name=l51 lab=sn2,sn1,sn0}
C {lab_pin.sym} 2520 -100 0 1 {name=l52 lab=vref}
T {1 um long, so the off gates leak little from drvs} 2540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M22[2:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 100 0 0 {name=l53 lab=s2,s1,s0}
C {lab_pin.sym} 2520 100 0 1 {name=l54 lab=vss}
T {as M21} 2540 110 0 0 0.2 0.2 {}
N 2520 -130 2520 -200 {lab=drvs}
C {lab_pin.sym} 2520 -200 0 1 {name=l55 lab=drvs}
N 2520 130 2520 200 {lab=drvs}
C {lab_pin.sym} 2520 200 0 1 {name=l56 lab=drvs}
N 2520 -70 2520 0 {lab=t2,t1,t0}
N 2520 0 2520 70 {lab=t2,t1,t0}
N 2520 0 2600 0 {lab=t2,t1,t0}
C {lab_pin.sym} 2600 0 0 1 {name=l57 lab=t2,t1,t0}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=M23[3:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l58 lab=rn2,rn1,rn0,trim3_p}
C {lab_pin.sym} 2820 -100 0 1 {name=l59 lab=vref}
T {as M21} 2840 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M24[3:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l60 lab=r2,r1,r0,trim3_n}
C {lab_pin.sym} 2820 100 0 1 {name=l61 lab=vss}
T {as M21} 2840 110 0 0 0.2 0.2 {}
N 2820 -130 2820 -200 {lab=drvr}
C {lab_pin.sym} 2820 -200 0 1 {name=l62 lab=drvr}
N 2820 130 2820 200 {lab=drvr}
C {lab_pin.sym} 2820 200 0 1 {name=l63 lab=drvr}
N 2820 -70 2820 0 {lab=t2,t1,t0,tn}
N 2820 0 2820 70 {lab=t2,t1,t0,tn}
N 2820 0 2900 0 {lab=t2,t1,t0,tn}
C {lab_pin.sym} 2900 0 0 1 {name=l64 lab=t2,t1,t0,tn}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=M25[3:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l65 lab=g2,g1,g0,trim3_p}
C {lab_pin.sym} 3120 100 0 1 {name=l66 lab=vss}
T {as M21; a plate settles in nanoseconds
against the 455 us half period} 3140 110 0 0 0.2 0.2 {}
N 3120 130 3120 400 {lab=vss}
N 3120 70 3120 0 {lab=t2,t1,t0,tn}
N 3120 0 3200 0 {lab=t2,t1,t0,tn}
C {lab_pin.sym} 3200 0 0 1 {name=l67 lab=t2,t1,t0,tn}
N -100 -400 2120 -400 {lab=vdda}
N -100 400 3120 400 {lab=vss}
C {iopin.sym} -100 -400 2 0 {name=p5 lab=vdda}
C {iopin.sym} -100 400 2 0 {name=p6 lab=vss}
C {iopin.sym} 2400 -480 2 0 {name=p7 lab=vref}
N 2400 -480 2480 -480 {lab=vref}
C {lab_pin.sym} 2480 -480 0 1 {name=l68 lab=vref}
C {iopin.sym} 3400 -100 0 0 {name=p8 lab=drvs}
N 3340 -100 3400 -100 {lab=drvs}
C {lab_pin.sym} 3340 -100 0 0 {name=l69 lab=drvs}
C {iopin.sym} 3400 -60 0 0 {name=p9 lab=drvr}
N 3340 -60 3400 -60 {lab=drvr}
C {lab_pin.sym} 3340 -60 0 0 {name=l70 lab=drvr}
C {iopin.sym} 3400 20 0 0 {name=p10 lab=t2}
N 3340 20 3400 20 {lab=t2}
C {lab_pin.sym} 3340 20 0 0 {name=l71 lab=t2}
C {iopin.sym} 3400 60 0 0 {name=p11 lab=t1}
N 3340 60 3400 60 {lab=t1}
C {lab_pin.sym} 3340 60 0 0 {name=l72 lab=t1}
C {iopin.sym} 3400 100 0 0 {name=p12 lab=t0}
N 3340 100 3400 100 {lab=t0}
C {lab_pin.sym} 3340 100 0 0 {name=l73 lab=t0}
C {iopin.sym} 3400 140 0 0 {name=p13 lab=tn}
N 3340 140 3400 140 {lab=tn}
C {lab_pin.sym} 3340 140 0 0 {name=l74 lab=tn}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=M26[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l75 lab=trim2,trim1,trim0}
C {lab_pin.sym} 320 130 0 1 {name=l76 lab=vdda}
C {lab_pin.sym} 320 160 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 320 190 0 1 {name=l78 lab=nand_mid2,nand_mid1,nand_mid0}
T {drives the stack node high whenever M8 is off,
so it never rests between two leakages} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -160 0 0 {name=M27[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -160 0 0 {name=l79 lab=trim3}
C {lab_pin.sym} 1140 -190 0 1 {name=l80 lab=nor_mid2,nor_mid1,nor_mid0}
C {lab_pin.sym} 1140 -160 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1140 -130 0 1 {name=l82 lab=vss}
T {drives the stack node low whenever M9 is off} 1160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -160 0 0 {name=M28[2:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -160 0 0 {name=l83 lab=s2,s1,s0}
C {lab_pin.sym} 2100 -190 0 1 {name=l84 lab=ground_mid2,ground_mid1,ground_mid0}
C {lab_pin.sym} 2100 -160 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2100 -130 0 1 {name=l86 lab=vss}
T {drives the stack node low whenever M17 is off} 2120 -170 0 0 0.2 0.2 {}
