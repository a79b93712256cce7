v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 900 0 0 0 {name=p1 lab=BL}
C {ipin.sym} 0 -340 0 0 {name=p2 lab=PCH_B}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=SO}
C {iopin.sym} 0 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 -150 0 1 {name=p5 lab=VSS}
T {keeper} 180 -420 0 0 0.3 0.3 {}
T {precharge} 680 -420 0 0 0.3 0.3 {}
N 0 -300 840 -300 {lab=VDD}
N 0 -240 180 -240 {lab=SO}
N 220 -270 220 -300 {lab=VDD}
N 220 -240 240 -240 {lab=VDD}
N 240 -150 240 -300 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MPRE W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=MKEEP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, so that the sense output
sees a small gate} 280 -270 0 0 0.2 0.2 {}
N 220 -210 220 -180 {lab=KEEP}
C {lab_wire.sym} 220 -195 0 0 {name=l1 lab=KEEP}
N 0 -150 180 -150 {lab=VSS}
N 220 -150 240 -150 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MKEEPR W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {always on and long, a few uA: well below
the read current, well above 15 cells'
leakage} 280 -180 0 0 0.2 0.2 {}
N 220 -120 220 0 {lab=BL}
N 0 -340 620 -340 {lab=PCH_B}
N 620 -340 620 -240 {lab=PCH_B}
N 620 -240 680 -240 {lab=PCH_B}
N 720 -270 720 -300 {lab=VDD}
N 720 -240 740 -240 {lab=VDD}
N 740 -240 740 -300 {lab=VDD}
T {restores a fully discharged
bitline within 1 ns at ss_hot} 760 -270 0 0 0.2 0.2 {}
N 720 -210 720 0 {lab=BL}
N 220 0 900 0 {lab=BL}
