v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage when hot} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=drive_n}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage when hot} 460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=drive_n}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 860 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=nor_rl}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=drive_n}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 1260 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=nor_rl}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=drvr_low_raw}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=drvr_high_on}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=drvr_low_raw}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=drive_n}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 460 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=drvr_low_raw}
C {lab_pin.sym} 420 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=drvr_high_on}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {held off, its leakage pins the stack node at vdda while both inputs are high} 860 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 820 230 0 1 {name=l26 lab=nor_rl}
C {lab_pin.sym} 820 200 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M7 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 1260 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 1220 230 0 1 {name=l30 lab=drvr_low_off}
C {lab_pin.sym} 1220 200 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=drvr_low_raw}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M8 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=drvr_low_off}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=drvr_low_raw}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M9 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 460 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 420 430 0 1 {name=l38 lab=drvr_low_on}
C {lab_pin.sym} 420 400 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=drvr_low_off}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M10 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 860 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=drvr_low_on}
C {lab_pin.sym} 820 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l44 lab=drvr_low_off}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M11 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 1260 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1220 430 0 1 {name=l46 lab=nor_rh}
C {lab_pin.sym} 1220 400 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=nor_rh}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=drvr_high_raw}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=drvr_low_on}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 460 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=drvr_high_raw}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the nor} 860 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=drvr_high_raw}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l60 lab=drvr_low_on}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {held off, its leakage pins the stack node at vdda while both inputs are high} 1260 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=nor_rh}
C {lab_pin.sym} 1220 600 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 60 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 20 830 0 1 {name=l66 lab=drvr_high_off}
C {lab_pin.sym} 20 800 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=drvr_high_raw}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 460 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l69 lab=drvr_high_off}
C {lab_pin.sym} 420 830 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l72 lab=drvr_high_raw}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M17 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 860 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 820 830 0 1 {name=l74 lab=drvr_high_on}
C {lab_pin.sym} 820 800 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 780 800 0 0 {name=l76 lab=drvr_high_off}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M18 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 1260 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l77 lab=drvr_high_on}
C {lab_pin.sym} 1220 830 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l80 lab=drvr_high_off}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M27 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 60 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 20 1030 0 1 {name=l82 lab=aoi_sl_mid}
C {lab_pin.sym} 20 1000 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l84 lab=drvr_low_on}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M28 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 460 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 970 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 420 1030 0 1 {name=l86 lab=aoi_sl_mid}
C {lab_pin.sym} 420 1000 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=drvr_is_low}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M29 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 860 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 970 0 1 {name=l89 lab=aoi_sl_mid}
C {lab_pin.sym} 820 1030 0 1 {name=l90 lab=drvs_low_raw}
C {lab_pin.sym} 820 1000 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 780 1000 0 0 {name=l92 lab=drvs_high_on}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {held off, pins the stack node at vdda while the gate is low} 1260 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1220 1030 0 1 {name=l94 lab=aoi_sl_mid}
C {lab_pin.sym} 1220 1000 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M31 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 60 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=drvs_low_raw}
C {lab_pin.sym} 20 1230 0 1 {name=l98 lab=aoi_sl_n}
C {lab_pin.sym} 20 1200 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=drvr_low_on}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M32 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 460 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=aoi_sl_n}
C {lab_pin.sym} 420 1230 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l104 lab=drvr_is_low}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M33 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 860 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l105 lab=drvs_low_raw}
C {lab_pin.sym} 820 1230 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l108 lab=drvs_high_on}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M34 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 1260 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1220 1230 0 1 {name=l110 lab=drvs_low_off}
C {lab_pin.sym} 1220 1200 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1180 1200 0 0 {name=l112 lab=drvs_low_raw}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M35 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 60 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=drvs_low_off}
C {lab_pin.sym} 20 1430 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l116 lab=drvs_low_raw}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M36 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 460 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1370 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 420 1430 0 1 {name=l118 lab=drvs_low_on}
C {lab_pin.sym} 420 1400 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 380 1400 0 0 {name=l120 lab=drvs_low_off}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M37 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 860 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1370 0 1 {name=l121 lab=drvs_low_on}
C {lab_pin.sym} 820 1430 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 780 1400 0 0 {name=l124 lab=drvs_low_off}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M38 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 1260 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1370 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 1220 1430 0 1 {name=l126 lab=aoi_sh_mid}
C {lab_pin.sym} 1220 1400 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 1180 1400 0 0 {name=l128 lab=drvr_high_on}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M39 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 60 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 20 1630 0 1 {name=l130 lab=aoi_sh_mid}
C {lab_pin.sym} 20 1600 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} -20 1600 0 0 {name=l132 lab=drvr_is_high}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M40 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 460 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 1 {name=l133 lab=aoi_sh_mid}
C {lab_pin.sym} 420 1630 0 1 {name=l134 lab=drvs_high_raw}
C {lab_pin.sym} 420 1600 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 380 1600 0 0 {name=l136 lab=drvs_low_on}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {held off, pins the stack node at vdda while the gate is low} 860 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 820 1630 0 1 {name=l138 lab=aoi_sh_mid}
C {lab_pin.sym} 820 1600 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 780 1600 0 0 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M42 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 1260 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l141 lab=drvs_high_raw}
C {lab_pin.sym} 1220 1630 0 1 {name=l142 lab=aoi_sh_n}
C {lab_pin.sym} 1220 1600 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l144 lab=drvr_high_on}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M43 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 60 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=aoi_sh_n}
C {lab_pin.sym} 20 1830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l148 lab=drvr_is_high}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M44 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, slows the gate} 460 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1770 0 1 {name=l149 lab=drvs_high_raw}
C {lab_pin.sym} 420 1830 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l152 lab=drvs_low_on}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M45 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 860 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1770 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 820 1830 0 1 {name=l154 lab=drvs_high_off}
C {lab_pin.sym} 820 1800 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 780 1800 0 0 {name=l156 lab=drvs_high_raw}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M46 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 1260 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l157 lab=drvs_high_off}
C {lab_pin.sym} 1220 1830 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l160 lab=drvs_high_raw}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M47 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 60 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 20 2030 0 1 {name=l162 lab=drvs_high_on}
C {lab_pin.sym} 20 2000 0 1 {name=l163 lab=vdda}
C {lab_pin.sym} -20 2000 0 0 {name=l164 lab=drvs_high_off}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M48 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {longest, sets the non-overlap} 460 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1970 0 1 {name=l165 lab=drvs_high_on}
C {lab_pin.sym} 420 2030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 420 2000 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l168 lab=drvs_high_off}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M49 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, sets the low threshold near 0.55 V} 860 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1970 0 1 {name=l169 lab=vdda}
C {lab_pin.sym} 820 2030 0 1 {name=l170 lab=drvr_is_low}
C {lab_pin.sym} 820 2000 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 780 2000 0 0 {name=l172 lab=drvr}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M50 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong against the pull-up} 1260 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 1 {name=l173 lab=drvr_is_low}
C {lab_pin.sym} 1220 2030 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l176 lab=drvr}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M51 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong pull-up, sets the high threshold near 1.2 V} 60 2210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=vdda}
C {lab_pin.sym} 20 2230 0 1 {name=l178 lab=drvr_not_high}
C {lab_pin.sym} 20 2200 0 1 {name=l179 lab=vdda}
C {lab_pin.sym} -20 2200 0 0 {name=l180 lab=drvr}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M52 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak against the pull-up} 460 2210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2170 0 1 {name=l181 lab=drvr_not_high}
C {lab_pin.sym} 420 2230 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 380 2200 0 0 {name=l184 lab=drvr}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=M53 W=0.84 L=1 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel, low leakage when hot} 860 2210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2170 0 1 {name=l185 lab=vdda}
C {lab_pin.sym} 820 2230 0 1 {name=l186 lab=drvr_is_high}
C {lab_pin.sym} 820 2200 0 1 {name=l187 lab=vdda}
C {lab_pin.sym} 780 2200 0 0 {name=l188 lab=drvr_not_high}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M54 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel, low leakage when hot} 1260 2210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2170 0 1 {name=l189 lab=drvr_is_high}
C {lab_pin.sym} 1220 2230 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1220 2200 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1180 2200 0 0 {name=l192 lab=drvr_not_high}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M19 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds drvs while drvr rises, four times the drvr switch} 60 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=vref}
C {lab_pin.sym} 20 2430 0 1 {name=l194 lab=drvs}
C {lab_pin.sym} 20 2400 0 1 {name=l195 lab=vdda}
C {lab_pin.sym} -20 2400 0 0 {name=l196 lab=drvs_high_off}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {completes the transmission gate} 460 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 1 {name=l197 lab=drvs}
C {lab_pin.sym} 420 2430 0 1 {name=l198 lab=vref}
C {lab_pin.sym} 420 2400 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 380 2400 0 0 {name=l200 lab=drvs_high_on}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {an nfet alone passes ground} 860 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 1 {name=l201 lab=drvr}
C {lab_pin.sym} 820 2430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 780 2400 0 0 {name=l204 lab=drvr_low_on}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M22 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds drvs while drvr falls, four times the drvr switch} 1260 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l205 lab=drvs}
C {lab_pin.sym} 1220 2430 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l208 lab=drvs_low_on}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes vref, long channel for leakage} 60 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=l209 lab=vref}
C {lab_pin.sym} 20 2630 0 1 {name=l210 lab=drvr}
C {lab_pin.sym} 20 2600 0 1 {name=l211 lab=vdda}
C {lab_pin.sym} -20 2600 0 0 {name=l212 lab=drvr_high_off}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {completes the transmission gate} 460 2610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2570 0 1 {name=l213 lab=drvr}
C {lab_pin.sym} 420 2630 0 1 {name=l214 lab=vref}
C {lab_pin.sym} 420 2600 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 380 2600 0 0 {name=l216 lab=drvr_high_on}
C {ipin.sym} -300 0 0 0 {name=p1 lab=drive}
C {iopin.sym} -300 40 0 0 {name=p2 lab=drvs}
C {iopin.sym} -300 80 0 0 {name=p3 lab=drvr}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
