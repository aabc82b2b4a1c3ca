v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=x}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=z}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=b9}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=b8}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=b7}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=b6}
C {ipin.sym} -300 -60 0 0 {name=p8 lab=b5}
C {ipin.sym} -300 -40 0 0 {name=p9 lab=b4}
C {ipin.sym} -300 -20 0 0 {name=p10 lab=b3}
C {ipin.sym} -300 0 0 0 {name=p11 lab=b2}
C {ipin.sym} -300 20 0 0 {name=p12 lab=b1}
C {ipin.sym} -300 40 0 0 {name=p13 lab=b0}
C {ipin.sym} -300 60 0 0 {name=p14 lab=drvs}
C {ipin.sym} -300 80 0 0 {name=p15 lab=drvr}
C {ipin.sym} -300 100 0 0 {name=p17 lab=t2}
C {ipin.sym} -300 120 0 0 {name=p18 lab=t1}
C {ipin.sym} -300 140 0 0 {name=p19 lab=t0}
C {ipin.sym} -300 160 0 0 {name=p20 lab=tn}
C {iopin.sym} -300 180 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C9[15:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 0 -30 0 -120 {lab=x}
N 0 30 0 120 {lab=b9}
T {bit 9, 16 units} 20 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 120 0 1 {name=l1 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C8[7:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 160 -30 160 -120 {lab=x}
N 160 30 160 120 {lab=b8}
T {bit 8, 8 units} 180 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 120 0 1 {name=l2 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C7[3:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 320 -30 320 -120 {lab=x}
N 320 30 320 120 {lab=b7}
T {bit 7, 4 units} 340 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 120 0 1 {name=l3 lab=b7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C6[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 480 -30 480 -120 {lab=x}
N 480 30 480 120 {lab=b6}
T {bit 6, 2 units} 500 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 120 0 1 {name=l4 lab=b6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 640 -30 640 -120 {lab=x}
N 640 30 640 120 {lab=b5}
T {bit 5, 1 unit} 660 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 120 0 1 {name=l5 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cr[24:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 800 -30 800 -120 {lab=x}
N 800 30 800 120 {lab=drvr}
T {reference, 25 units} 820 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 120 0 1 {name=l6 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=Coff[3:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 960 -30 960 -120 {lab=x}
N 960 30 960 120 {lab=drvs}
T {offset, 4 units} 980 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 120 0 1 {name=l7 lab=drvs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=Cofftrim model=cap_mim_m3_1 W=4.35 L=4.35 MF=1 spiceprefix=X}
N 1120 -30 1120 -120 {lab=x}
N 1120 30 1120 120 {lab=drvs}
T {offset trim, 4.35 um: equal code margins (60 codes) at ss_cold 0 mmHg and ff_hot 520 mmHg,
with Cr and Coff as extracted and every unit at the kit's model.
Magic's 3.5 fF contact coupling inside each unit is left out: the top plate screens the contact from the bottom plate,
and counting it would shift the codes against the off-chip sensor by 31 codes at ss_cold 0 mmHg and 97 at ff_hot 520 mmHg.} 1140 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 120 0 1 {name=l8 lab=drvs}
N 0 -120 1120 -120 {lab=x}
C {lab_pin.sym} 0 -120 0 1 {name=l9 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=Ca[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 1340 -30 1340 -120 {lab=y}
N 1340 30 1340 60 {lab=x}
C {lab_pin.sym} 1340 60 0 1 {name=l10 lab=x}
T {bridge, 2 units, top plate on y} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 1560 -30 1560 -120 {lab=y}
N 1560 30 1560 120 {lab=b4}
T {bit 4, 16 units} 1580 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 120 0 1 {name=l11 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 0 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 1720 -30 1720 -120 {lab=y}
N 1720 30 1720 120 {lab=b3}
T {bit 3, 8 units} 1740 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 120 0 1 {name=l12 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 1880 -30 1880 -120 {lab=y}
N 1880 30 1880 120 {lab=b2}
T {bit 2, 4 units} 1900 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 120 0 1 {name=l13 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 2040 -30 2040 -120 {lab=y}
N 2040 30 2040 120 {lab=b1}
T {bit 1, 2 units} 2060 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 120 0 1 {name=l14 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 2200 -30 2200 -120 {lab=y}
N 2200 30 2200 120 {lab=b0}
T {bit 0, 1 unit} 2220 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 120 0 1 {name=l15 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 0 0 0 {name=Cterm model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 2360 -30 2360 -120 {lab=y}
N 2360 30 2360 120 {lab=vss}
T {terminating unit} 2380 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=Cye[26:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 2520 -30 2520 -120 {lab=y}
N 2520 30 2520 120 {lab=vss}
T {cye, 27 units} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 0 0 0 {name=Cyetrim model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
N 2680 -30 2680 -120 {lab=y}
N 2680 30 2680 120 {lab=vss}
T {cye trim, 5.4 um: sets the LSB side to one MSB unit on the extracted array (array weights testbench, tt).
Magic's 3.5 fF contact coupling inside each unit is kept: it sits on every unit on both sides of the ratio,
and leaving it out would move the ratio by 0.2 % (0.06 LSB).} 2700 180 0 0 0.2 0.2 {}
N 1340 -120 2680 -120 {lab=y}
C {lab_pin.sym} 2680 -120 0 0 {name=l16 lab=y}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 0 0 0 {name=Cz[127:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 2940 -30 2940 -120 {lab=z}
N 2940 30 2940 120 {lab=vss}
T {cz, 128 units, near the capacitance of x so the comparator kick stays common mode,
and large enough that z droops under half an LSB of the fine range} 2960 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 -120 0 0 {name=l17 lab=z}
N 2360 120 2940 120 {lab=vss}
C {lab_pin.sym} 2940 120 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Ct2[3:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 0 370 0 280 {lab=x}
N 0 430 0 520 {lab=t2}
T {trim, 4 units} 20 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 520 0 1 {name=l19 lab=t2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=Ct1[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 160 370 160 280 {lab=x}
N 160 430 160 520 {lab=t1}
T {trim, 2 units} 180 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 520 0 1 {name=l20 lab=t1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=Ct0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 320 370 320 280 {lab=x}
N 320 430 320 520 {lab=t0}
T {trim, 1 unit} 340 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 520 0 1 {name=l21 lab=t0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=Ctn model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 480 370 480 280 {lab=x}
N 480 430 480 520 {lab=tn}
T {trim, 1 unit, negative steps only} 500 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 520 0 1 {name=l22 lab=tn}
N 0 280 480 280 {lab=x}
C {lab_pin.sym} 0 280 0 0 {name=l23 lab=x}
