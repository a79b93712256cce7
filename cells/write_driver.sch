v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=BL}
C {ipin.sym} 40 80 0 0 {name=p2 lab=D_L}
C {ipin.sym} 40 120 0 0 {name=p3 lab=WDEN}
C {ipin.sym} 40 160 0 0 {name=p4 lab=ISO_B}
C {iopin.sym} 40 200 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 40 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 280 0 0 {name=p7 lab=VSS}
T {data} 200 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MPDATA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 780 0 0 {name=l2 lab=D_L}
C {lab_pin.sym} 220 810 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 220 780 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 780 0 0 {name=MNDATA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 480 780 0 0 {name=l6 lab=D_L}
C {lab_pin.sym} 520 810 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 780 0 1 {name=l8 lab=VSS}
T {pull-down, write 0} 200 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=MNPULLEN W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 180 1080 0 0 {name=l10 lab=WDEN}
C {lab_pin.sym} 220 1110 0 1 {name=l11 lab=PULL_N}
C {lab_pin.sym} 220 1080 0 1 {name=l12 lab=VSS}
T {with its partner, holds the bitline under 100 mV against one cell's contention at ff_hot} 260 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 0 0 {name=MNPULLD W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1050 0 1 {name=l13 lab=PULL_N}
C {lab_pin.sym} 480 1080 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 520 1110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 1080 0 1 {name=l16 lab=VSS}
T {pull-up enable on VDD} 200 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1380 0 0 {name=MPEN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 1380 0 0 {name=l18 lab=WDEN}
C {lab_pin.sym} 220 1410 0 1 {name=l19 lab=PULL_B}
C {lab_pin.sym} 220 1380 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1380 0 0 {name=MPEN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1350 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 1380 0 0 {name=l22 lab=ISO_B}
C {lab_pin.sym} 520 1410 0 1 {name=l23 lab=PULL_B}
C {lab_pin.sym} 520 1380 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1380 0 0 {name=MNEN0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1350 0 1 {name=l25 lab=PULL_B}
C {lab_pin.sym} 780 1380 0 0 {name=l26 lab=WDEN}
C {lab_pin.sym} 820 1410 0 1 {name=l27 lab=EN_S0}
C {lab_pin.sym} 820 1380 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1380 0 0 {name=MNEN1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1350 0 1 {name=l29 lab=EN_S0}
C {lab_pin.sym} 1080 1380 0 0 {name=l30 lab=ISO_B}
C {lab_pin.sym} 1120 1410 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 1380 0 1 {name=l32 lab=VSS}
T {pull-up, write 1} 200 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=MPPULLD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 1680 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 220 1710 0 1 {name=l35 lab=PULL_P}
C {lab_pin.sym} 220 1680 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1680 0 0 {name=MPPULLEN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1650 0 1 {name=l37 lab=PULL_P}
C {lab_pin.sym} 480 1680 0 0 {name=l38 lab=PULL_B}
C {lab_pin.sym} 520 1710 0 1 {name=l39 lab=BL}
C {lab_pin.sym} 520 1680 0 1 {name=l40 lab=VDD}
T {gated from VDD so that it is off in power-down and the bitline cannot feed VDDP} 560 1670 0 0 0.2 0.2 {}
