v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=BL}
C {ipin.sym} 40 80 0 0 {name=p2 lab=PCH_B}
C {ipin.sym} 40 120 0 0 {name=p3 lab=SO}
C {iopin.sym} 40 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 200 0 0 {name=p5 lab=VSS}
T {precharge} 200 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPRE W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 220 730 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 220 700 0 1 {name=l4 lab=VDD}
T {restores a fully discharged bitline within 1 ns at ss_hot} 260 690 0 0 0.2 0.2 {}
T {keeper} 200 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MKEEP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l6 lab=SO}
C {lab_pin.sym} 220 1030 0 1 {name=l7 lab=KEEP}
C {lab_pin.sym} 220 1000 0 1 {name=l8 lab=VDD}
T {minimum, so that the sense output sees a small gate} 260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MKEEPR W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l9 lab=KEEP}
C {lab_pin.sym} 480 1000 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 520 1030 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 520 1000 0 1 {name=l12 lab=VDD}
T {always on and long, a few uA: well below the read current, well above 15 cells' leakage} 560 990 0 0 0.2 0.2 {}
