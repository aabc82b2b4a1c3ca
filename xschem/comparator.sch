v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} 1200 -200 0 0 {name=p4 lab=rst_n}
C {opin.sym} 1960 0 0 0 {name=p5 lab=out}
C {ipin.sym} 0 260 0 0 {name=p8 lab=fine}
C {iopin.sym} 0 -400 2 0 {name=p6 lab=vdda}
C {iopin.sym} 0 400 2 0 {name=p7 lab=vss}
N 0 -200 60 -200 {lab=clk}
N 60 -200 60 0 {lab=clk}
N 60 0 80 0 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MCLK1P W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long to cut leakage} 140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MCLK1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, light load on clk} 140 110 0 0 0.2 0.2 {}
N 80 -100 80 0 {lab=clk}
N 80 0 80 100 {lab=clk}
N 120 -400 120 -130 {lab=vdda}
N 120 130 120 400 {lab=vss}
N 120 -70 120 0 {lab=clk_n}
N 120 0 120 70 {lab=clk_n}
N 120 0 200 0 {lab=clk_n}
N 200 0 280 0 {lab=clk_n}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MCLK2P W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long to cut leakage} 340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MCLK2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the tail and precharge gates} 340 110 0 0 0.2 0.2 {}
N 280 -100 280 0 {lab=clk_n}
N 280 0 280 100 {lab=clk_n}
N 320 -400 320 -130 {lab=vdda}
N 320 130 320 400 {lab=vss}
N 320 -70 320 0 {lab=evaluate}
N 320 0 320 70 {lab=evaluate}
N 320 0 400 0 {lab=evaluate}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=MPRE[3:0] W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slow is fine, long to cut leakage} 560 -290 0 0 0.2 0.2 {}
N 540 -400 540 -330 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MLOAD[1:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long for matching and leakage} 740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MLAT[1:0] W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long for matching} 740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MIN[1:0] W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6 um2 for offset, short for little kickback;
gm gives 0.16 to 0.21 mV rms (0.30 to 0.37 LSB),
a .noise estimate, in the 0.5 LSB noise share} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MTAIL W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, keeps the pair near threshold for little kickback} 740 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPRETAIL W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharges the tail with the drains, which would otherwise float between two leakages} 940 110 0 0 0.2 0.2 {}
N 720 -400 720 -280 {lab=vdda}
N 720 -220 720 -160 {lab=set_n,reset_n}
N 720 -160 720 -130 {lab=set_n,reset_n}
N 720 -160 800 -160 {lab=set_n,reset_n}
N 680 -250 680 -100 {lab=reset_n,set_n}
N 660 -175 680 -175 {lab=reset_n,set_n}
N 720 -70 720 -30 {lab=drain_p,drain_n}
N 720 -30 720 20 {lab=drain_p,drain_n}
N 600 -30 720 -30 {lab=drain_p,drain_n}
N 600 -30 600 10 {lab=drain_p,drain_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 40 0 0 {name=CINT[1:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {integration load, sets the noise} 610 140 0 0 0.2 0.2 {}
N 600 70 600 400 {lab=vss}
N 720 80 720 130 {lab=tail}
N 720 130 720 170 {lab=tail}
N 720 130 920 130 {lab=tail}
N 720 230 720 400 {lab=vss}
N 920 -400 920 70 {lab=vdda}
N 1040 0 1080 0 {lab=set_n,reset_n}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MBUFP[1:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, trip point low} 1140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MBUFN[1:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong pull-down, trip point low} 1140 110 0 0 0.2 0.2 {}
N 1080 -100 1080 0 {lab=set_n,reset_n}
N 1080 0 1080 100 {lab=set_n,reset_n}
N 1120 -400 1120 -130 {lab=vdda}
N 1120 130 1120 400 {lab=vss}
N 1120 -70 1120 0 {lab=set,reset}
N 1120 0 1120 70 {lab=set,reset}
N 1120 0 1200 0 {lab=set,reset}
N 1200 -200 1280 -200 {lab=rst_n}
N 1280 -200 1280 -100 {lab=rst_n}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MCLEARBUFP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long to cut leakage} 1340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MCLEARBUFN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1340 110 0 0 0.2 0.2 {}
N 1280 -100 1280 0 {lab=rst_n}
N 1280 0 1280 100 {lab=rst_n}
N 1320 -400 1320 -130 {lab=vdda}
N 1320 130 1320 400 {lab=vss}
N 1320 -70 1320 0 {lab=clear}
N 1320 0 1320 70 {lab=clear}
N 1320 0 1400 0 {lab=clear}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -100 0 0 {name=MKEEPP[1:0] W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak keepers, set, reset and clear overpower them} 1580 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=MKEEPN[1:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1580 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MSET[1:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 100 0 0 {name=MCLEARN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1900 110 0 0 0.2 0.2 {}
N 1520 -100 1520 0 {lab=out,out_n}
N 1520 0 1520 100 {lab=out,out_n}
N 1500 0 1520 0 {lab=out,out_n}
N 1560 -400 1560 -130 {lab=vdda}
N 1560 -70 1560 0 {lab=out_n,out}
N 1560 0 1560 70 {lab=out_n,out}
N 1560 0 1720 0 {lab=out_n,out}
N 1720 0 1720 70 {lab=out_n,out}
N 1880 70 1880 0 {lab=out}
N 1880 0 1960 0 {lab=out}
N 1560 130 1560 400 {lab=vss}
N 1720 130 1720 400 {lab=vss}
N 1880 130 1880 400 {lab=vss}
N 0 -400 1960 -400 {lab=vdda}
N 0 400 1960 400 {lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 120 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 320 100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=evaluate}
C {lab_pin.sym} 540 -300 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 500 -300 0 0 {name=l8 lab=evaluate}
C {lab_pin.sym} 540 -270 0 1 {name=l9 lab=set_n,reset_n,drain_p,drain_n}
C {lab_pin.sym} 720 -250 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 720 -100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 800 -160 0 1 {name=l15 lab=set_n,reset_n}
C {lab_pin.sym} 660 -175 0 0 {name=l16 lab=reset_n,set_n}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=drain_p,drain_n}
C {lab_pin.sym} 680 50 0 0 {name=l18 lab=inp,inn}
C {lab_pin.sym} 800 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 680 200 0 0 {name=l20 lab=evaluate}
C {lab_pin.sym} 880 100 0 0 {name=l21 lab=evaluate}
C {lab_pin.sym} 1040 0 0 0 {name=l22 lab=set_n,reset_n}
C {lab_pin.sym} 1120 -100 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1120 100 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l25 lab=set,reset}
C {lab_pin.sym} 1320 -100 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1320 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1400 0 0 1 {name=l28 lab=clear}
C {lab_pin.sym} 1560 -100 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 1560 100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1880 100 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l33 lab=out,out_n}
C {lab_pin.sym} 1640 0 0 1 {name=l34 lab=out_n,out}
C {lab_pin.sym} 1680 100 0 0 {name=l35 lab=set,reset}
C {lab_pin.sym} 1840 100 0 0 {name=l36 lab=clear}
N 0 260 40 260 {lab=fine}
C {lab_pin.sym} 40 260 0 1 {name=l37 lab=fine}
C {sky130_fd_pr/pfet_01v8.sym} 380 200 0 0 {name=MFINEP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 320 0 0 {name=MFINEN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static, long to cut leakage} 250 340 0 0 0.2 0.2 {}
N 360 200 360 320 {lab=fine}
N 340 260 360 260 {lab=fine}
C {lab_pin.sym} 340 260 0 0 {name=l38 lab=fine}
N 400 230 400 260 {lab=fine_n}
N 400 260 400 290 {lab=fine_n}
N 400 260 440 260 {lab=fine_n}
C {lab_pin.sym} 440 260 0 1 {name=l39 lab=fine_n}
C {lab_pin.sym} 400 170 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 400 200 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 400 320 0 1 {name=l42 lab=vss}
N 400 350 400 400 {lab=vss}
N 500 -30 600 -30 {lab=drain_p,drain_n}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MFINE[1:0] W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {on in the fine range; a pfet, because the drains
integrate just below vdda where an nfet is off;
long, since it holds the full supply in the base range} 250 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 0 0 0 {name=l43 lab=fine_n}
C {lab_pin.sym} 500 0 0 1 {name=l44 lab=vdda}
N 500 30 500 45 {lab=extra_p,extra_n}
N 500 45 500 60 {lab=extra_p,extra_n}
C {lab_pin.sym} 500 45 0 1 {name=l45 lab=extra_p,extra_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 90 0 0 {name=CFINE[1:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {fine range: about 1 pF more on each drain stretches the window
from 8.6 to 55 ns at tt, so the noise falls to 0.09 to 0.12 mV rms
(a .noise estimate) for the halved LSB} 160 140 0 0 0.2 0.2 {}
N 500 120 500 140 {lab=vdda}
C {lab_pin.sym} 500 140 0 1 {name=l50 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 380 80 0 0 {name=MFINEHOLD[1:0] W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {shorts the idle capacitors to vdda in the base range,
so they never float and join the drains without a step;
their far plates sit on vdda, because a charged capacitor held
through this pfet cut ngspice's steps to 0.5 us at 0 C} 160 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 80 0 0 {name=l46 lab=fine}
C {lab_pin.sym} 400 50 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 400 80 0 1 {name=l48 lab=vdda}
C {lab_pin.sym} 400 110 0 1 {name=l49 lab=extra_p,extra_n}
