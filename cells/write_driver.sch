v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1200 225 0 0 {name=p1 lab=BL}
C {ipin.sym} 0 225 0 0 {name=p2 lab=D_L}
C {ipin.sym} 0 480 0 0 {name=p3 lab=WDEN}
C {ipin.sym} 0 520 0 0 {name=p4 lab=ISO_B}
C {iopin.sym} 0 40 0 1 {name=p5 lab=VDDP}
C {iopin.sym} 0 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 420 0 1 {name=p7 lab=VSS}
T {data} 160 -80 0 0 0.3 0.3 {}
T {pull-up enable on VDD} 360 -80 0 0 0.3 0.3 {}
T {pull-up, write 1} 740 -80 0 0 0.3 0.3 {}
T {pull-down, write 0} 740 580 0 0 0.3 0.3 {}
N 0 0 860 0 {lab=VDD}
N 0 40 260 40 {lab=VDDP}
N 0 420 860 420 {lab=VSS}
N 0 480 760 480 {lab=WDEN}
N 0 520 520 520 {lab=ISO_B}
N 220 70 220 40 {lab=VDDP}
N 220 100 240 100 {lab=VDD}
N 240 100 240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPDATA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 130 220 320 {lab=DB}
N 0 225 180 225 {lab=D_L}
N 180 100 180 350 {lab=D_L}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MNDATA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 380 220 420 {lab=VSS}
N 220 350 240 350 {lab=VSS}
N 240 350 240 420 {lab=VSS}
N 220 225 720 225 {lab=DB}
C {lab_wire.sym} 280 225 0 0 {name=l1 lab=DB}
N 420 70 420 0 {lab=VDD}
N 420 100 440 100 {lab=VDD}
N 440 100 440 0 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 270 0 0 {name=MNPULLEN W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MNPULLD W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPEN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 70 580 0 {lab=VDD}
N 580 100 600 100 {lab=VDD}
N 600 100 600 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MPEN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 130 420 240 {lab=PULL_B}
N 580 130 580 180 {lab=PULL_B}
N 420 180 780 180 {lab=PULL_B}
C {lab_wire.sym} 640 180 0 0 {name=l2 lab=PULL_B}
C {sky130_fd_pr/nfet_01v8.sym} 400 270 0 0 {name=MNEN0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 300 420 320 {lab=EN_S0}
C {lab_wire.sym} 420 310 0 0 {name=l3 lab=EN_S0}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MNEN1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 380 420 420 {lab=VSS}
N 420 270 440 270 {lab=VSS}
N 420 350 440 350 {lab=VSS}
N 440 270 440 420 {lab=VSS}
N 380 100 340 100 {lab=WDEN}
N 380 270 340 270 {lab=WDEN}
N 340 100 340 480 {lab=WDEN}
N 380 350 360 350 {lab=ISO_B}
N 360 350 360 520 {lab=ISO_B}
N 540 100 520 100 {lab=ISO_B}
N 520 100 520 520 {lab=ISO_B}
N 820 70 820 0 {lab=VDD}
N 820 100 840 100 {lab=VDD}
N 820 180 840 180 {lab=VDD}
N 840 180 840 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPPULLD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 130 820 150 {lab=PULL_P}
C {lab_wire.sym} 820 140 0 0 {name=l4 lab=PULL_P}
C {sky130_fd_pr/pfet_01v8.sym} 800 180 0 0 {name=MPPULLEN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gated from VDD so that it is off in power-down
and the bitline cannot feed VDDP} 880 150 0 0 0.2 0.2 {}
N 820 210 820 240 {lab=BL}
N 820 225 1200 225 {lab=BL}
T {with its partner, holds the bitline under 100 mV
against one cell's contention at ff_hot} 880 260 0 0 0.2 0.2 {}
N 820 300 820 320 {lab=PULL_N}
C {lab_wire.sym} 820 310 0 0 {name=l5 lab=PULL_N}
N 820 380 820 420 {lab=VSS}
N 820 270 840 270 {lab=VSS}
N 820 350 840 350 {lab=VSS}
N 840 270 840 420 {lab=VSS}
N 780 100 720 100 {lab=DB}
N 780 350 720 350 {lab=DB}
N 720 100 720 350 {lab=DB}
N 780 270 760 270 {lab=WDEN}
N 760 270 760 480 {lab=WDEN}
