v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 225 0 0 {name=p1 lab=PWR_B}
C {ipin.sym} 0 480 0 0 {name=p2 lab=ISO_IN}
C {iopin.sym} 2000 -100 3 0 {name=p3 lab=VDDP}
C {opin.sym} 2700 225 0 0 {name=p4 lab=ISO}
C {opin.sym} 2700 -60 0 0 {name=p5 lab=ISO_B}
C {iopin.sym} 0 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 420 0 1 {name=p7 lab=VSS}
T {header gate driver} 160 -160 0 0 0.3 0.3 {}
T {header} 860 -160 0 0 0.3 0.3 {}
T {VDDP decoupling} 1060 -160 0 0 0.3 0.3 {}
T {isolation buffers} 2160 -160 0 0 0.3 0.3 {}
N 0 0 2560 0 {lab=VDD}
N 0 420 2560 420 {lab=VSS}
N 220 70 220 0 {lab=VDD}
N 220 100 240 100 {lab=VDD}
N 240 100 240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPGATE1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 130 220 320 {lab=HEADER_GB}
N 0 225 180 225 {lab=PWR_B}
N 180 100 180 350 {lab=PWR_B}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MNGATE1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 380 220 420 {lab=VSS}
N 220 350 240 350 {lab=VSS}
N 240 350 240 420 {lab=VSS}
N 220 225 480 225 {lab=HEADER_GB}
C {lab_wire.sym} 300 225 0 0 {name=l1 lab=HEADER_GB}
N 520 70 520 0 {lab=VDD}
N 520 100 540 100 {lab=VDD}
N 540 100 540 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPGATE2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives about 0.5 pF
of header gate} 580 80 0 0 0.2 0.2 {}
N 520 130 520 320 {lab=HEADER_G}
N 480 100 480 350 {lab=HEADER_GB}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=MNGATE2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 380 520 420 {lab=VSS}
N 520 350 540 350 {lab=VSS}
N 540 350 540 420 {lab=VSS}
N 520 225 800 225 {lab=HEADER_G}
C {lab_wire.sym} 600 225 0 0 {name=l2 lab=HEADER_G}
N 800 225 800 100 {lab=HEADER_G}
N 800 100 880 100 {lab=HEADER_G}
N 920 70 920 0 {lab=VDD}
N 920 100 940 100 {lab=VDD}
N 940 100 940 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 100 0 0 {name=MHEAD W=400 L=0.15 nf=80 mult=1 ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt for sleep leakage; 400 um keeps current peaks
near 50 mV at ss_hot and refills VDDP in a cycle} 980 60 0 0 0.2 0.2 {}
N 920 130 920 200 {lab=VDDP}
N 920 200 2000 200 {lab=VDDP}
N 2000 200 2000 -100 {lab=VDDP}
T {thin-oxide gate, 25 um2 each} 1080 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 1 0 {name=MDECAP0 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 220 1 0 {name=MDECAP1 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 1 0 {name=MDECAP2 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 220 1 0 {name=MDECAP3 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 220 1 0 {name=MDECAP4 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 1 0 {name=MDECAP5 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 220 1 0 {name=MDECAP6 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 220 1 0 {name=MDECAP7 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 220 1 0 {name=MDECAP8 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 1 0 {name=MDECAP9 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1070 240 1900 240 {lab=VSS}
N 1040 200 1040 300 {lab=VDDP}
N 1040 300 1820 300 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 1 0 {name=MDECAP10 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 320 1 0 {name=MDECAP11 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 1 0 {name=MDECAP12 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 1 0 {name=MDECAP13 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 320 1 0 {name=MDECAP14 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 1 0 {name=MDECAP15 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 320 1 0 {name=MDECAP16 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 320 1 0 {name=MDECAP17 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 320 1 0 {name=MDECAP18 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 320 1 0 {name=MDECAP19 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1070 340 1900 340 {lab=VSS}
N 1900 240 1900 420 {lab=VSS}
N 2220 70 2220 0 {lab=VDD}
N 2220 100 2240 100 {lab=VDD}
N 2240 100 2240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPISOB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2220 130 2220 320 {lab=ISO_B}
N 0 480 2140 480 {lab=ISO_IN}
N 2140 480 2140 225 {lab=ISO_IN}
N 2140 225 2180 225 {lab=ISO_IN}
N 2180 100 2180 350 {lab=ISO_IN}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=MNISOB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 380 2220 420 {lab=VSS}
N 2220 350 2240 350 {lab=VSS}
N 2240 350 2240 420 {lab=VSS}
N 2220 225 2480 225 {lab=ISO_B}
N 2300 225 2300 -60 {lab=ISO_B}
N 2300 -60 2700 -60 {lab=ISO_B}
N 2520 70 2520 0 {lab=VDD}
N 2520 100 2540 100 {lab=VDD}
N 2540 100 2540 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MPISO W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives every clamp and output
gate of the macro} 2580 80 0 0 0.2 0.2 {}
N 2520 130 2520 320 {lab=ISO}
N 2480 100 2480 350 {lab=ISO_B}
C {sky130_fd_pr/nfet_01v8.sym} 2500 350 0 0 {name=MNISO W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 380 2520 420 {lab=VSS}
N 2520 350 2540 350 {lab=VSS}
N 2540 350 2540 420 {lab=VSS}
N 2520 225 2700 225 {lab=ISO}
