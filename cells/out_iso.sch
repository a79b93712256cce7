v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 140 0 0 {name=p1 lab=QLB}
C {ipin.sym} 0 60 0 0 {name=p2 lab=ISO}
C {opin.sym} 700 230 0 0 {name=p3 lab=Q}
C {iopin.sym} 0 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 330 0 1 {name=p5 lab=VSS}
T {Q = not QLB and not ISO} 200 -80 0 0 0.3 0.3 {}
T {QLB falls to 0 when VDDP collapses,
so ISO alone sets Q and no input floats} 400 60 0 0 0.2 0.2 {}
N 0 0 360 0 {lab=VDD}
N 0 330 560 330 {lab=VSS}
N 320 30 320 0 {lab=VDD}
N 320 60 340 60 {lab=VDD}
N 320 140 340 140 {lab=VDD}
N 340 140 340 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MPISO0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 90 320 110 {lab=ISO_S}
C {lab_wire.sym} 320 100 0 0 {name=l1 lab=ISO_S}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MPISO1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 170 320 230 {lab=Q}
N 320 230 520 230 {lab=Q}
N 520 230 700 230 {lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNISO0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MNISO1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 290 320 330 {lab=VSS}
N 520 290 520 330 {lab=VSS}
N 320 260 340 260 {lab=VSS}
N 340 260 340 330 {lab=VSS}
N 520 260 540 260 {lab=VSS}
N 540 260 540 330 {lab=VSS}
N 0 60 280 60 {lab=ISO}
N 220 60 220 260 {lab=ISO}
N 220 260 280 260 {lab=ISO}
N 0 140 280 140 {lab=QLB}
N 260 140 260 200 {lab=QLB}
N 260 200 440 200 {lab=QLB}
N 440 200 440 260 {lab=QLB}
N 440 260 480 260 {lab=QLB}
