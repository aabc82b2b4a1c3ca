v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst_n}
C {opin.sym} 1800 160 0 0 {name=p5 lab=out}
C {iopin.sym} 1800 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} 1800 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCLK1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_n}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {small, light load on clk} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MCLK1P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=clk_n}
C {lab_pin.sym} 340 0 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=clk}
T {long to cut leakage} 380 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MCLK2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=evaluate}
C {lab_pin.sym} 660 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=clk_n}
T {drives the tail and precharge gates} 700 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MCLK2P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 980 30 0 1 {name=l14 lab=evaluate}
C {lab_pin.sym} 980 0 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=clk_n}
T {long to cut leakage} 1020 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MTAIL W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=evaluate}
T {weak, keeps the pair near threshold for little kickback} 1340 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPRETAIL W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 1620 30 0 1 {name=l130 lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 1580 0 0 0 {name=l132 lab=evaluate}
T {precharges the tail with the drains, which would otherwise float between two leakages} 1660 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MINP W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=drain_p}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=inp}
T {6 um2 for offset, short for little kickback} 60 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MINN W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l25 lab=drain_n}
C {lab_pin.sym} 340 230 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 340 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=l28 lab=inn}
T {matches MINP} 380 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MLATP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l29 lab=set_n}
C {lab_pin.sym} 660 230 0 1 {name=l30 lab=drain_p}
C {lab_pin.sym} 660 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=reset_n}
T {long for matching} 700 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MLATN W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l33 lab=reset_n}
C {lab_pin.sym} 980 230 0 1 {name=l34 lab=drain_n}
C {lab_pin.sym} 980 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l36 lab=set_n}
T {matches MLATP} 1020 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MLOADP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1300 230 0 1 {name=l38 lab=set_n}
C {lab_pin.sym} 1300 200 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1260 200 0 0 {name=l40 lab=reset_n}
T {long for matching and leakage} 1340 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MLOADN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 20 430 0 1 {name=l42 lab=reset_n}
C {lab_pin.sym} 20 400 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=set_n}
T {matches MLOADP} 60 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MPRESP W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 340 430 0 1 {name=l46 lab=set_n}
C {lab_pin.sym} 340 400 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 300 400 0 0 {name=l48 lab=evaluate}
T {slow is fine, long to cut leakage} 380 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MPRESN W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 660 430 0 1 {name=l50 lab=reset_n}
C {lab_pin.sym} 660 400 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=evaluate}
T {slow is fine, long to cut leakage} 700 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPREDP W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 980 430 0 1 {name=l54 lab=drain_p}
C {lab_pin.sym} 980 400 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 940 400 0 0 {name=l56 lab=evaluate}
T {slow is fine, long to cut leakage} 1020 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=MPREDN W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1300 430 0 1 {name=l58 lab=drain_n}
C {lab_pin.sym} 1300 400 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1260 400 0 0 {name=l60 lab=evaluate}
T {slow is fine, long to cut leakage} 1340 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSETBUFN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=set}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=set_n}
T {strong pull-down, trip point low} 60 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MSETBUFP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 340 630 0 1 {name=l66 lab=set}
C {lab_pin.sym} 340 600 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 300 600 0 0 {name=l68 lab=set_n}
T {weak pull-up, trip point low} 380 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MRESETBUFN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l69 lab=reset}
C {lab_pin.sym} 660 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 660 600 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=reset_n}
T {matches MSETBUFN} 700 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MRESETBUFP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 980 630 0 1 {name=l74 lab=reset}
C {lab_pin.sym} 980 600 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 940 600 0 0 {name=l76 lab=reset_n}
T {matches MSETBUFP} 1020 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MCLEARBUFN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l77 lab=clear}
C {lab_pin.sym} 1300 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1260 600 0 0 {name=l80 lab=rst_n}
T {minimum} 1340 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MCLEARBUFP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 20 830 0 1 {name=l82 lab=clear}
C {lab_pin.sym} 20 800 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=rst_n}
T {long to cut leakage} 60 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=MSETN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l85 lab=out_n}
C {lab_pin.sym} 340 830 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 300 800 0 0 {name=l88 lab=set}
T {minimum} 380 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MHOLDN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l89 lab=out_n}
C {lab_pin.sym} 660 830 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 660 800 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l92 lab=out}
T {minimum} 700 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 800 0 0 {name=MHOLDP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 1300 830 0 1 {name=l98 lab=out_n}
C {lab_pin.sym} 1300 800 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 1260 800 0 0 {name=l100 lab=out}
T {weak keeper, set overpowers it} 1340 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MRESETN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=out}
C {lab_pin.sym} 20 1030 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l104 lab=reset}
T {minimum} 60 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=MCLEARN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 970 0 1 {name=l105 lab=out}
C {lab_pin.sym} 340 1030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 340 1000 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 300 1000 0 0 {name=l108 lab=clear}
T {minimum} 380 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=MKEEPN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l109 lab=out}
C {lab_pin.sym} 660 1030 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l112 lab=out_n}
T {minimum} 700 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MKEEPP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 20 1230 0 1 {name=l122 lab=out}
C {lab_pin.sym} 20 1200 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l124 lab=out_n}
T {weak keeper, reset and clear overpower it} 60 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CINTP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l125 lab=drain_p}
C {lab_pin.sym} 0 1430 0 1 {name=l126 lab=vss}
T {integration load, sets the noise} 40 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1400 0 0 {name=CINTN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l127 lab=drain_n}
C {lab_pin.sym} 320 1430 0 1 {name=l128 lab=vss}
T {matches CINTP} 360 1435 0 0 0.2 0.2 {}
