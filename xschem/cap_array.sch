v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit 9, 16 units} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C9_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C9_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 100 30 0 1 {name=l4 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C9_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C9_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C9_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C9_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=x}
C {lab_pin.sym} 500 30 0 1 {name=l12 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C9_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C9_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l15 lab=x}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C9_8 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C9_9 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=x}
C {lab_pin.sym} 900 30 0 1 {name=l20 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C9_10 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l21 lab=x}
C {lab_pin.sym} 1000 30 0 1 {name=l22 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C9_11 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l23 lab=x}
C {lab_pin.sym} 1100 30 0 1 {name=l24 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C9_12 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=x}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C9_13 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l27 lab=x}
C {lab_pin.sym} 1300 30 0 1 {name=l28 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C9_14 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l29 lab=x}
C {lab_pin.sym} 1400 30 0 1 {name=l30 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C9_15 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l31 lab=x}
C {lab_pin.sym} 1500 30 0 1 {name=l32 lab=b9}
T {bit 8, 8 units} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C8_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l33 lab=x}
C {lab_pin.sym} 0 230 0 1 {name=l34 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C8_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l35 lab=x}
C {lab_pin.sym} 100 230 0 1 {name=l36 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C8_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l37 lab=x}
C {lab_pin.sym} 200 230 0 1 {name=l38 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C8_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l39 lab=x}
C {lab_pin.sym} 300 230 0 1 {name=l40 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C8_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l41 lab=x}
C {lab_pin.sym} 400 230 0 1 {name=l42 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C8_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l43 lab=x}
C {lab_pin.sym} 500 230 0 1 {name=l44 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C8_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l45 lab=x}
C {lab_pin.sym} 600 230 0 1 {name=l46 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C8_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l47 lab=x}
C {lab_pin.sym} 700 230 0 1 {name=l48 lab=b8}
T {bit 7, 4 units} 0 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C7_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l49 lab=x}
C {lab_pin.sym} 0 430 0 1 {name=l50 lab=b7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=C7_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l51 lab=x}
C {lab_pin.sym} 100 430 0 1 {name=l52 lab=b7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C7_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l53 lab=x}
C {lab_pin.sym} 200 430 0 1 {name=l54 lab=b7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C7_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l55 lab=x}
C {lab_pin.sym} 300 430 0 1 {name=l56 lab=b7}
T {bit 6, 2 units} 0 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C6_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l57 lab=x}
C {lab_pin.sym} 0 630 0 1 {name=l58 lab=b6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C6_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l59 lab=x}
C {lab_pin.sym} 100 630 0 1 {name=l60 lab=b6}
T {bit 5, 1 unit} 0 730 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C5_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l61 lab=x}
C {lab_pin.sym} 0 830 0 1 {name=l62 lab=b5}
T {bit 4, 16 units} 0 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C4_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l63 lab=y}
C {lab_pin.sym} 0 1030 0 1 {name=l64 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=C4_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 1 {name=l65 lab=y}
C {lab_pin.sym} 100 1030 0 1 {name=l66 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C4_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l67 lab=y}
C {lab_pin.sym} 200 1030 0 1 {name=l68 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C4_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l69 lab=y}
C {lab_pin.sym} 300 1030 0 1 {name=l70 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C4_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l71 lab=y}
C {lab_pin.sym} 400 1030 0 1 {name=l72 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=C4_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l73 lab=y}
C {lab_pin.sym} 500 1030 0 1 {name=l74 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C4_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l75 lab=y}
C {lab_pin.sym} 600 1030 0 1 {name=l76 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=C4_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l77 lab=y}
C {lab_pin.sym} 700 1030 0 1 {name=l78 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C4_8 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l79 lab=y}
C {lab_pin.sym} 800 1030 0 1 {name=l80 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=C4_9 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l81 lab=y}
C {lab_pin.sym} 900 1030 0 1 {name=l82 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=C4_10 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l83 lab=y}
C {lab_pin.sym} 1000 1030 0 1 {name=l84 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=C4_11 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l85 lab=y}
C {lab_pin.sym} 1100 1030 0 1 {name=l86 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C4_12 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l87 lab=y}
C {lab_pin.sym} 1200 1030 0 1 {name=l88 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1000 0 0 {name=C4_13 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l89 lab=y}
C {lab_pin.sym} 1300 1030 0 1 {name=l90 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C4_14 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 1 {name=l91 lab=y}
C {lab_pin.sym} 1400 1030 0 1 {name=l92 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C4_15 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l93 lab=y}
C {lab_pin.sym} 1500 1030 0 1 {name=l94 lab=b4}
T {bit 3, 8 units} 0 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C3_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l95 lab=y}
C {lab_pin.sym} 0 1230 0 1 {name=l96 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1200 0 0 {name=C3_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1170 0 1 {name=l97 lab=y}
C {lab_pin.sym} 100 1230 0 1 {name=l98 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C3_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l99 lab=y}
C {lab_pin.sym} 200 1230 0 1 {name=l100 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=C3_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l101 lab=y}
C {lab_pin.sym} 300 1230 0 1 {name=l102 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C3_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l103 lab=y}
C {lab_pin.sym} 400 1230 0 1 {name=l104 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C3_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l105 lab=y}
C {lab_pin.sym} 500 1230 0 1 {name=l106 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C3_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l107 lab=y}
C {lab_pin.sym} 600 1230 0 1 {name=l108 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=C3_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l109 lab=y}
C {lab_pin.sym} 700 1230 0 1 {name=l110 lab=b3}
T {bit 2, 4 units} 0 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C2_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l111 lab=y}
C {lab_pin.sym} 0 1430 0 1 {name=l112 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1400 0 0 {name=C2_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1370 0 1 {name=l113 lab=y}
C {lab_pin.sym} 100 1430 0 1 {name=l114 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C2_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l115 lab=y}
C {lab_pin.sym} 200 1430 0 1 {name=l116 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=C2_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l117 lab=y}
C {lab_pin.sym} 300 1430 0 1 {name=l118 lab=b2}
T {bit 1, 2 units} 0 1530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C1_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l119 lab=y}
C {lab_pin.sym} 0 1630 0 1 {name=l120 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1600 0 0 {name=C1_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1570 0 1 {name=l121 lab=y}
C {lab_pin.sym} 100 1630 0 1 {name=l122 lab=b1}
T {bit 0, 1 unit} 0 1730 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C0_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l123 lab=y}
C {lab_pin.sym} 0 1830 0 1 {name=l124 lab=b0}
T {terminating unit} 0 1930 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=Cterm model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l125 lab=y}
C {lab_pin.sym} 0 2030 0 1 {name=l126 lab=vss}
T {bridge, top plate on y} 0 2130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=Ca_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l127 lab=y}
C {lab_pin.sym} 0 2230 0 1 {name=l128 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2200 0 0 {name=Ca_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2170 0 1 {name=l129 lab=y}
C {lab_pin.sym} 100 2230 0 1 {name=l130 lab=x}
T {cye, 29 units} 0 2330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=Cye_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l131 lab=y}
C {lab_pin.sym} 0 2430 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2400 0 0 {name=Cye_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2370 0 1 {name=l133 lab=y}
C {lab_pin.sym} 100 2430 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2400 0 0 {name=Cye_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 1 {name=l135 lab=y}
C {lab_pin.sym} 200 2430 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=Cye_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 1 {name=l137 lab=y}
C {lab_pin.sym} 300 2430 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=Cye_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=l139 lab=y}
C {lab_pin.sym} 400 2430 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2400 0 0 {name=Cye_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l141 lab=y}
C {lab_pin.sym} 500 2430 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=Cye_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l143 lab=y}
C {lab_pin.sym} 600 2430 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2400 0 0 {name=Cye_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 2370 0 1 {name=l145 lab=y}
C {lab_pin.sym} 700 2430 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2400 0 0 {name=Cye_8 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l147 lab=y}
C {lab_pin.sym} 800 2430 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2400 0 0 {name=Cye_9 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 1 {name=l149 lab=y}
C {lab_pin.sym} 900 2430 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2400 0 0 {name=Cye_10 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 1 {name=l151 lab=y}
C {lab_pin.sym} 1000 2430 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2400 0 0 {name=Cye_11 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 1 {name=l153 lab=y}
C {lab_pin.sym} 1100 2430 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=Cye_12 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l155 lab=y}
C {lab_pin.sym} 1200 2430 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2400 0 0 {name=Cye_13 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l157 lab=y}
C {lab_pin.sym} 1300 2430 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2400 0 0 {name=Cye_14 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 1 {name=l159 lab=y}
C {lab_pin.sym} 1400 2430 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=Cye_15 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 1 {name=l161 lab=y}
C {lab_pin.sym} 1500 2430 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=Cye_16 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l163 lab=y}
C {lab_pin.sym} 1600 2430 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2400 0 0 {name=Cye_17 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l165 lab=y}
C {lab_pin.sym} 1700 2430 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2400 0 0 {name=Cye_18 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 1 {name=l167 lab=y}
C {lab_pin.sym} 1800 2430 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2400 0 0 {name=Cye_19 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 2370 0 1 {name=l169 lab=y}
C {lab_pin.sym} 1900 2430 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2400 0 0 {name=Cye_20 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 1 {name=l171 lab=y}
C {lab_pin.sym} 2000 2430 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2400 0 0 {name=Cye_21 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l173 lab=y}
C {lab_pin.sym} 2100 2430 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2400 0 0 {name=Cye_22 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 2370 0 1 {name=l175 lab=y}
C {lab_pin.sym} 2200 2430 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 2400 0 0 {name=Cye_23 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 2370 0 1 {name=l177 lab=y}
C {lab_pin.sym} 2300 2430 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2400 0 0 {name=Cye_24 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 1 {name=l179 lab=y}
C {lab_pin.sym} 2400 2430 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2400 0 0 {name=Cye_25 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 2370 0 1 {name=l181 lab=y}
C {lab_pin.sym} 2500 2430 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2400 0 0 {name=Cye_26 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 2370 0 1 {name=l183 lab=y}
C {lab_pin.sym} 2600 2430 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2400 0 0 {name=Cye_27 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 2370 0 1 {name=l185 lab=y}
C {lab_pin.sym} 2700 2430 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2400 0 0 {name=Cye_28 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 2370 0 1 {name=l187 lab=y}
C {lab_pin.sym} 2800 2430 0 1 {name=l188 lab=vss}
T {cye trim, 0.9 unit for the parasitic of y} 0 2530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=Cyetrim model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l189 lab=y}
C {lab_pin.sym} 0 2630 0 1 {name=l190 lab=vss}
T {reference, 25 units} 0 2730 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=Cr_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l191 lab=x}
C {lab_pin.sym} 0 2830 0 1 {name=l192 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2800 0 0 {name=Cr_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2770 0 1 {name=l193 lab=x}
C {lab_pin.sym} 100 2830 0 1 {name=l194 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2800 0 0 {name=Cr_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2770 0 1 {name=l195 lab=x}
C {lab_pin.sym} 200 2830 0 1 {name=l196 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2800 0 0 {name=Cr_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2770 0 1 {name=l197 lab=x}
C {lab_pin.sym} 300 2830 0 1 {name=l198 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2800 0 0 {name=Cr_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2770 0 1 {name=l199 lab=x}
C {lab_pin.sym} 400 2830 0 1 {name=l200 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2800 0 0 {name=Cr_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2770 0 1 {name=l201 lab=x}
C {lab_pin.sym} 500 2830 0 1 {name=l202 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2800 0 0 {name=Cr_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2770 0 1 {name=l203 lab=x}
C {lab_pin.sym} 600 2830 0 1 {name=l204 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2800 0 0 {name=Cr_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 2770 0 1 {name=l205 lab=x}
C {lab_pin.sym} 700 2830 0 1 {name=l206 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2800 0 0 {name=Cr_8 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l207 lab=x}
C {lab_pin.sym} 800 2830 0 1 {name=l208 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2800 0 0 {name=Cr_9 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2770 0 1 {name=l209 lab=x}
C {lab_pin.sym} 900 2830 0 1 {name=l210 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2800 0 0 {name=Cr_10 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2770 0 1 {name=l211 lab=x}
C {lab_pin.sym} 1000 2830 0 1 {name=l212 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2800 0 0 {name=Cr_11 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 2770 0 1 {name=l213 lab=x}
C {lab_pin.sym} 1100 2830 0 1 {name=l214 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2800 0 0 {name=Cr_12 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 1 {name=l215 lab=x}
C {lab_pin.sym} 1200 2830 0 1 {name=l216 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2800 0 0 {name=Cr_13 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 1 {name=l217 lab=x}
C {lab_pin.sym} 1300 2830 0 1 {name=l218 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2800 0 0 {name=Cr_14 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 2770 0 1 {name=l219 lab=x}
C {lab_pin.sym} 1400 2830 0 1 {name=l220 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2800 0 0 {name=Cr_15 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 1 {name=l221 lab=x}
C {lab_pin.sym} 1500 2830 0 1 {name=l222 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2800 0 0 {name=Cr_16 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2770 0 1 {name=l223 lab=x}
C {lab_pin.sym} 1600 2830 0 1 {name=l224 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2800 0 0 {name=Cr_17 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 1 {name=l225 lab=x}
C {lab_pin.sym} 1700 2830 0 1 {name=l226 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2800 0 0 {name=Cr_18 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2770 0 1 {name=l227 lab=x}
C {lab_pin.sym} 1800 2830 0 1 {name=l228 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2800 0 0 {name=Cr_19 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 2770 0 1 {name=l229 lab=x}
C {lab_pin.sym} 1900 2830 0 1 {name=l230 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2800 0 0 {name=Cr_20 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2770 0 1 {name=l231 lab=x}
C {lab_pin.sym} 2000 2830 0 1 {name=l232 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2800 0 0 {name=Cr_21 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 1 {name=l233 lab=x}
C {lab_pin.sym} 2100 2830 0 1 {name=l234 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2800 0 0 {name=Cr_22 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 2770 0 1 {name=l235 lab=x}
C {lab_pin.sym} 2200 2830 0 1 {name=l236 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 2800 0 0 {name=Cr_23 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 2770 0 1 {name=l237 lab=x}
C {lab_pin.sym} 2300 2830 0 1 {name=l238 lab=drvr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2800 0 0 {name=Cr_24 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2770 0 1 {name=l239 lab=x}
C {lab_pin.sym} 2400 2830 0 1 {name=l240 lab=drvr}
T {offset, 4 units} 0 2930 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=Coff_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l241 lab=x}
C {lab_pin.sym} 0 3030 0 1 {name=l242 lab=drvs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3000 0 0 {name=Coff_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2970 0 1 {name=l243 lab=x}
C {lab_pin.sym} 100 3030 0 1 {name=l244 lab=drvs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3000 0 0 {name=Coff_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2970 0 1 {name=l245 lab=x}
C {lab_pin.sym} 200 3030 0 1 {name=l246 lab=drvs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=Coff_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=l247 lab=x}
C {lab_pin.sym} 300 3030 0 1 {name=l248 lab=drvs}
T {offset trim, 0.69 unit, equal code margins at ss_cold 0 mmHg and ff_hot 520 mmHg} 0 3130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=Cofftrim model=cap_mim_m3_1 W=4.55 L=4.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3170 0 1 {name=l249 lab=x}
C {lab_pin.sym} 0 3230 0 1 {name=l250 lab=drvs}
T {cz, 96 units, near the capacitance of x so the comparator kick stays common mode} 0 3330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3400 0 0 {name=Cz_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 1 {name=l251 lab=z}
C {lab_pin.sym} 0 3430 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3400 0 0 {name=Cz_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 3370 0 1 {name=l253 lab=z}
C {lab_pin.sym} 100 3430 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3400 0 0 {name=Cz_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3370 0 1 {name=l255 lab=z}
C {lab_pin.sym} 200 3430 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3400 0 0 {name=Cz_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3370 0 1 {name=l257 lab=z}
C {lab_pin.sym} 300 3430 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3400 0 0 {name=Cz_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3370 0 1 {name=l259 lab=z}
C {lab_pin.sym} 400 3430 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3400 0 0 {name=Cz_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 3370 0 1 {name=l261 lab=z}
C {lab_pin.sym} 500 3430 0 1 {name=l262 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3400 0 0 {name=Cz_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3370 0 1 {name=l263 lab=z}
C {lab_pin.sym} 600 3430 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3400 0 0 {name=Cz_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 3370 0 1 {name=l265 lab=z}
C {lab_pin.sym} 700 3430 0 1 {name=l266 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3400 0 0 {name=Cz_8 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3370 0 1 {name=l267 lab=z}
C {lab_pin.sym} 800 3430 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3400 0 0 {name=Cz_9 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3370 0 1 {name=l269 lab=z}
C {lab_pin.sym} 900 3430 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3400 0 0 {name=Cz_10 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 3370 0 1 {name=l271 lab=z}
C {lab_pin.sym} 1000 3430 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 3400 0 0 {name=Cz_11 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 3370 0 1 {name=l273 lab=z}
C {lab_pin.sym} 1100 3430 0 1 {name=l274 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3400 0 0 {name=Cz_12 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3370 0 1 {name=l275 lab=z}
C {lab_pin.sym} 1200 3430 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3400 0 0 {name=Cz_13 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 3370 0 1 {name=l277 lab=z}
C {lab_pin.sym} 1300 3430 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3400 0 0 {name=Cz_14 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3370 0 1 {name=l279 lab=z}
C {lab_pin.sym} 1400 3430 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3400 0 0 {name=Cz_15 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3370 0 1 {name=l281 lab=z}
C {lab_pin.sym} 1500 3430 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3400 0 0 {name=Cz_16 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 3370 0 1 {name=l283 lab=z}
C {lab_pin.sym} 1600 3430 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 3400 0 0 {name=Cz_17 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 3370 0 1 {name=l285 lab=z}
C {lab_pin.sym} 1700 3430 0 1 {name=l286 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3400 0 0 {name=Cz_18 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3370 0 1 {name=l287 lab=z}
C {lab_pin.sym} 1800 3430 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 3400 0 0 {name=Cz_19 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 3370 0 1 {name=l289 lab=z}
C {lab_pin.sym} 1900 3430 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3400 0 0 {name=Cz_20 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3370 0 1 {name=l291 lab=z}
C {lab_pin.sym} 2000 3430 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3400 0 0 {name=Cz_21 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3370 0 1 {name=l293 lab=z}
C {lab_pin.sym} 2100 3430 0 1 {name=l294 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 3400 0 0 {name=Cz_22 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 3370 0 1 {name=l295 lab=z}
C {lab_pin.sym} 2200 3430 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 3400 0 0 {name=Cz_23 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 3370 0 1 {name=l297 lab=z}
C {lab_pin.sym} 2300 3430 0 1 {name=l298 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3400 0 0 {name=Cz_24 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3370 0 1 {name=l299 lab=z}
C {lab_pin.sym} 2400 3430 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3400 0 0 {name=Cz_25 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 3370 0 1 {name=l301 lab=z}
C {lab_pin.sym} 2500 3430 0 1 {name=l302 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 3400 0 0 {name=Cz_26 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 3370 0 1 {name=l303 lab=z}
C {lab_pin.sym} 2600 3430 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3400 0 0 {name=Cz_27 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 3370 0 1 {name=l305 lab=z}
C {lab_pin.sym} 2700 3430 0 1 {name=l306 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3400 0 0 {name=Cz_28 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 3370 0 1 {name=l307 lab=z}
C {lab_pin.sym} 2800 3430 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 3400 0 0 {name=Cz_29 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 3370 0 1 {name=l309 lab=z}
C {lab_pin.sym} 2900 3430 0 1 {name=l310 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 3400 0 0 {name=Cz_30 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 3370 0 1 {name=l311 lab=z}
C {lab_pin.sym} 3000 3430 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 3400 0 0 {name=Cz_31 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 3370 0 1 {name=l313 lab=z}
C {lab_pin.sym} 3100 3430 0 1 {name=l314 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=Cz_32 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 1 {name=l315 lab=z}
C {lab_pin.sym} 0 3630 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3600 0 0 {name=Cz_33 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 3570 0 1 {name=l317 lab=z}
C {lab_pin.sym} 100 3630 0 1 {name=l318 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3600 0 0 {name=Cz_34 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3570 0 1 {name=l319 lab=z}
C {lab_pin.sym} 200 3630 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3600 0 0 {name=Cz_35 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3570 0 1 {name=l321 lab=z}
C {lab_pin.sym} 300 3630 0 1 {name=l322 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3600 0 0 {name=Cz_36 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3570 0 1 {name=l323 lab=z}
C {lab_pin.sym} 400 3630 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3600 0 0 {name=Cz_37 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 3570 0 1 {name=l325 lab=z}
C {lab_pin.sym} 500 3630 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3600 0 0 {name=Cz_38 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3570 0 1 {name=l327 lab=z}
C {lab_pin.sym} 600 3630 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3600 0 0 {name=Cz_39 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 3570 0 1 {name=l329 lab=z}
C {lab_pin.sym} 700 3630 0 1 {name=l330 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3600 0 0 {name=Cz_40 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3570 0 1 {name=l331 lab=z}
C {lab_pin.sym} 800 3630 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3600 0 0 {name=Cz_41 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3570 0 1 {name=l333 lab=z}
C {lab_pin.sym} 900 3630 0 1 {name=l334 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3600 0 0 {name=Cz_42 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 3570 0 1 {name=l335 lab=z}
C {lab_pin.sym} 1000 3630 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 3600 0 0 {name=Cz_43 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 3570 0 1 {name=l337 lab=z}
C {lab_pin.sym} 1100 3630 0 1 {name=l338 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3600 0 0 {name=Cz_44 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 1 {name=l339 lab=z}
C {lab_pin.sym} 1200 3630 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3600 0 0 {name=Cz_45 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 3570 0 1 {name=l341 lab=z}
C {lab_pin.sym} 1300 3630 0 1 {name=l342 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3600 0 0 {name=Cz_46 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3570 0 1 {name=l343 lab=z}
C {lab_pin.sym} 1400 3630 0 1 {name=l344 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3600 0 0 {name=Cz_47 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 1 {name=l345 lab=z}
C {lab_pin.sym} 1500 3630 0 1 {name=l346 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3600 0 0 {name=Cz_48 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 1 {name=l347 lab=z}
C {lab_pin.sym} 1600 3630 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 3600 0 0 {name=Cz_49 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 3570 0 1 {name=l349 lab=z}
C {lab_pin.sym} 1700 3630 0 1 {name=l350 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3600 0 0 {name=Cz_50 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3570 0 1 {name=l351 lab=z}
C {lab_pin.sym} 1800 3630 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 3600 0 0 {name=Cz_51 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 3570 0 1 {name=l353 lab=z}
C {lab_pin.sym} 1900 3630 0 1 {name=l354 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3600 0 0 {name=Cz_52 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 1 {name=l355 lab=z}
C {lab_pin.sym} 2000 3630 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3600 0 0 {name=Cz_53 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3570 0 1 {name=l357 lab=z}
C {lab_pin.sym} 2100 3630 0 1 {name=l358 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 3600 0 0 {name=Cz_54 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 3570 0 1 {name=l359 lab=z}
C {lab_pin.sym} 2200 3630 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 3600 0 0 {name=Cz_55 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 3570 0 1 {name=l361 lab=z}
C {lab_pin.sym} 2300 3630 0 1 {name=l362 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3600 0 0 {name=Cz_56 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3570 0 1 {name=l363 lab=z}
C {lab_pin.sym} 2400 3630 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3600 0 0 {name=Cz_57 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 3570 0 1 {name=l365 lab=z}
C {lab_pin.sym} 2500 3630 0 1 {name=l366 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 3600 0 0 {name=Cz_58 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 3570 0 1 {name=l367 lab=z}
C {lab_pin.sym} 2600 3630 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3600 0 0 {name=Cz_59 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 3570 0 1 {name=l369 lab=z}
C {lab_pin.sym} 2700 3630 0 1 {name=l370 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3600 0 0 {name=Cz_60 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 3570 0 1 {name=l371 lab=z}
C {lab_pin.sym} 2800 3630 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 3600 0 0 {name=Cz_61 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 3570 0 1 {name=l373 lab=z}
C {lab_pin.sym} 2900 3630 0 1 {name=l374 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 3600 0 0 {name=Cz_62 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 3570 0 1 {name=l375 lab=z}
C {lab_pin.sym} 3000 3630 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 3600 0 0 {name=Cz_63 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 3570 0 1 {name=l377 lab=z}
C {lab_pin.sym} 3100 3630 0 1 {name=l378 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3800 0 0 {name=Cz_64 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3770 0 1 {name=l379 lab=z}
C {lab_pin.sym} 0 3830 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3800 0 0 {name=Cz_65 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 3770 0 1 {name=l381 lab=z}
C {lab_pin.sym} 100 3830 0 1 {name=l382 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3800 0 0 {name=Cz_66 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3770 0 1 {name=l383 lab=z}
C {lab_pin.sym} 200 3830 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3800 0 0 {name=Cz_67 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3770 0 1 {name=l385 lab=z}
C {lab_pin.sym} 300 3830 0 1 {name=l386 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3800 0 0 {name=Cz_68 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3770 0 1 {name=l387 lab=z}
C {lab_pin.sym} 400 3830 0 1 {name=l388 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3800 0 0 {name=Cz_69 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 3770 0 1 {name=l389 lab=z}
C {lab_pin.sym} 500 3830 0 1 {name=l390 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3800 0 0 {name=Cz_70 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3770 0 1 {name=l391 lab=z}
C {lab_pin.sym} 600 3830 0 1 {name=l392 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3800 0 0 {name=Cz_71 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 3770 0 1 {name=l393 lab=z}
C {lab_pin.sym} 700 3830 0 1 {name=l394 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3800 0 0 {name=Cz_72 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3770 0 1 {name=l395 lab=z}
C {lab_pin.sym} 800 3830 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3800 0 0 {name=Cz_73 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3770 0 1 {name=l397 lab=z}
C {lab_pin.sym} 900 3830 0 1 {name=l398 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3800 0 0 {name=Cz_74 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 3770 0 1 {name=l399 lab=z}
C {lab_pin.sym} 1000 3830 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 3800 0 0 {name=Cz_75 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 3770 0 1 {name=l401 lab=z}
C {lab_pin.sym} 1100 3830 0 1 {name=l402 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3800 0 0 {name=Cz_76 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3770 0 1 {name=l403 lab=z}
C {lab_pin.sym} 1200 3830 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3800 0 0 {name=Cz_77 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 3770 0 1 {name=l405 lab=z}
C {lab_pin.sym} 1300 3830 0 1 {name=l406 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3800 0 0 {name=Cz_78 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 3770 0 1 {name=l407 lab=z}
C {lab_pin.sym} 1400 3830 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3800 0 0 {name=Cz_79 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3770 0 1 {name=l409 lab=z}
C {lab_pin.sym} 1500 3830 0 1 {name=l410 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3800 0 0 {name=Cz_80 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 3770 0 1 {name=l411 lab=z}
C {lab_pin.sym} 1600 3830 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 3800 0 0 {name=Cz_81 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 3770 0 1 {name=l413 lab=z}
C {lab_pin.sym} 1700 3830 0 1 {name=l414 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3800 0 0 {name=Cz_82 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3770 0 1 {name=l415 lab=z}
C {lab_pin.sym} 1800 3830 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 3800 0 0 {name=Cz_83 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 3770 0 1 {name=l417 lab=z}
C {lab_pin.sym} 1900 3830 0 1 {name=l418 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3800 0 0 {name=Cz_84 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3770 0 1 {name=l419 lab=z}
C {lab_pin.sym} 2000 3830 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3800 0 0 {name=Cz_85 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3770 0 1 {name=l421 lab=z}
C {lab_pin.sym} 2100 3830 0 1 {name=l422 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 3800 0 0 {name=Cz_86 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 3770 0 1 {name=l423 lab=z}
C {lab_pin.sym} 2200 3830 0 1 {name=l424 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 3800 0 0 {name=Cz_87 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 3770 0 1 {name=l425 lab=z}
C {lab_pin.sym} 2300 3830 0 1 {name=l426 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3800 0 0 {name=Cz_88 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3770 0 1 {name=l427 lab=z}
C {lab_pin.sym} 2400 3830 0 1 {name=l428 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 3800 0 0 {name=Cz_89 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 3770 0 1 {name=l429 lab=z}
C {lab_pin.sym} 2500 3830 0 1 {name=l430 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 3800 0 0 {name=Cz_90 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 3770 0 1 {name=l431 lab=z}
C {lab_pin.sym} 2600 3830 0 1 {name=l432 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3800 0 0 {name=Cz_91 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 3770 0 1 {name=l433 lab=z}
C {lab_pin.sym} 2700 3830 0 1 {name=l434 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3800 0 0 {name=Cz_92 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 3770 0 1 {name=l435 lab=z}
C {lab_pin.sym} 2800 3830 0 1 {name=l436 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 3800 0 0 {name=Cz_93 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 3770 0 1 {name=l437 lab=z}
C {lab_pin.sym} 2900 3830 0 1 {name=l438 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 3800 0 0 {name=Cz_94 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 3770 0 1 {name=l439 lab=z}
C {lab_pin.sym} 3000 3830 0 1 {name=l440 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 3800 0 0 {name=Cz_95 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 3770 0 1 {name=l441 lab=z}
C {lab_pin.sym} 3100 3830 0 1 {name=l442 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=x}
C {iopin.sym} -400 20 0 0 {name=p2 lab=y}
C {iopin.sym} -400 40 0 0 {name=p3 lab=z}
C {ipin.sym} -400 60 0 0 {name=p4 lab=b9}
C {ipin.sym} -400 80 0 0 {name=p5 lab=b8}
C {ipin.sym} -400 100 0 0 {name=p6 lab=b7}
C {ipin.sym} -400 120 0 0 {name=p7 lab=b6}
C {ipin.sym} -400 140 0 0 {name=p8 lab=b5}
C {ipin.sym} -400 160 0 0 {name=p9 lab=b4}
C {ipin.sym} -400 180 0 0 {name=p10 lab=b3}
C {ipin.sym} -400 200 0 0 {name=p11 lab=b2}
C {ipin.sym} -400 220 0 0 {name=p12 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p13 lab=b0}
C {ipin.sym} -400 260 0 0 {name=p14 lab=drvs}
C {ipin.sym} -400 280 0 0 {name=p15 lab=drvr}
C {iopin.sym} -400 300 0 0 {name=p16 lab=vss}
