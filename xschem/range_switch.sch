v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=fine}
C {ipin.sym} 0 100 0 0 {name=p2 lab=coarse}
C {iopin.sym} 0 -400 2 0 {name=p3 lab=vref}
C {iopin.sym} 0 300 2 0 {name=p4 lab=vcm}
C {iopin.sym} 0 -500 2 0 {name=p5 lab=vdda}
C {iopin.sym} 0 400 2 0 {name=p6 lab=vss}
C {opin.sym} 800 -200 0 0 {name=p7 lab=vdac}
C {opin.sym} 800 0 0 0 {name=p8 lab=vdrv}
N 0 -500 800 -500 {lab=vdda}
N 0 -400 800 -400 {lab=vref}
N 0 300 800 300 {lab=vcm}
N 0 400 800 400 {lab=vss}
N 0 -100 200 -100 {lab=fine}
N 200 -300 200 -100 {lab=fine}
N 200 -300 280 -300 {lab=fine}
N 200 -100 280 -100 {lab=fine}
N 0 100 400 100 {lab=coarse}
N 400 -100 400 100 {lab=coarse}
N 400 -100 480 -100 {lab=coarse}
N 400 100 480 100 {lab=coarse}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small beside the 0.42 um plate pull-ups it feeds;
long, off between vref and vcm in the fine range} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {an nfet, because a pfet cannot pass vcm at ss_cold;
long, so it refills the vdac decoupling over microseconds
and vcm is not dragged by the plates' charge} 340 -120 0 0 0.2 0.2 {}
N 320 -400 320 -330 {lab=vref}
N 320 -270 320 -200 {lab=vdac}
N 320 -200 320 -130 {lab=vdac}
N 320 -200 800 -200 {lab=vdac}
N 320 -70 320 300 {lab=vcm}
C {lab_pin.sym} 320 -300 0 1 {name=l1 lab=vref}
C {lab_pin.sym} 320 -100 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M3 W=32 L=0.5 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four times the drvs pull-up, so the base swap slows little;
long, off between vref and vcm in the coarse range} 540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2, for the drive's charge in the coarse range} 540 80 0 0 0.2 0.2 {}
N 520 -400 520 -130 {lab=vref}
N 520 -70 520 0 {lab=vdrv}
N 520 0 520 70 {lab=vdrv}
N 520 0 800 0 {lab=vdrv}
N 520 130 520 300 {lab=vcm}
C {lab_pin.sym} 520 -100 0 1 {name=l3 lab=vref}
C {lab_pin.sym} 520 100 0 1 {name=l4 lab=vss}
T {every pfet here passes vref or vcm, so its well is on vref} 40 -460 0 0 0.2 0.2 {}
