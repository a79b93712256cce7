v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=QLB}
C {ipin.sym} 40 80 0 0 {name=p2 lab=ISO}
C {opin.sym} 40 120 0 0 {name=p3 lab=Q}
C {iopin.sym} 40 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 200 0 0 {name=p5 lab=VSS}
T {Q = not QLB and not ISO} 200 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPISO0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l2 lab=ISO}
C {lab_pin.sym} 220 730 0 1 {name=l3 lab=ISO_S}
C {lab_pin.sym} 220 700 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MPISO1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l5 lab=ISO_S}
C {lab_pin.sym} 480 700 0 0 {name=l6 lab=QLB}
C {lab_pin.sym} 520 730 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 520 700 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MNISO0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 780 700 0 0 {name=l10 lab=ISO}
C {lab_pin.sym} 820 730 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MNISO1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 1080 700 0 0 {name=l14 lab=QLB}
C {lab_pin.sym} 1120 730 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=l16 lab=VSS}
T {QLB falls to 0 when VDDP collapses, so ISO alone sets Q and no input floats} 200 820 0 0 0.2 0.2 {}
