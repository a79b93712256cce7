v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=BL}
C {ipin.sym} 40 80 0 0 {name=p2 lab=SAE}
C {ipin.sym} 40 120 0 0 {name=p3 lab=SAE_B}
C {opin.sym} 40 160 0 0 {name=p4 lab=SO}
C {opin.sym} 40 200 0 0 {name=p5 lab=QLB}
C {iopin.sym} 40 240 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 40 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} 40 320 0 0 {name=p8 lab=VSS}
T {skewed inverter, high trip} 200 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=MPSENSE W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 820 0 0 {name=l2 lab=BL}
C {lab_pin.sym} 220 850 0 1 {name=l3 lab=SO}
C {lab_pin.sym} 220 820 0 1 {name=l4 lab=VDD}
T {wide against a weak pull-down, so the trip sits near VDDP less a PMOS threshold} 260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 820 0 0 {name=MNSENSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 790 0 1 {name=l5 lab=SO}
C {lab_pin.sym} 480 820 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 520 850 0 1 {name=l7 lab=SENSE_N}
C {lab_pin.sym} 520 820 0 1 {name=l8 lab=VSS}
T {short, so that the bitline carries a small gate} 560 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=MNLIMIT W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 790 0 1 {name=l9 lab=SENSE_N}
C {lab_pin.sym} 780 820 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 820 850 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 820 0 1 {name=l12 lab=VSS}
T {long and always on, so the pull-down stays weak without a long gate on the bitline} 860 810 0 0 0.2 0.2 {}
T {latch, open while SAE} 200 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MPPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} 180 1120 0 0 {name=l14 lab=SO}
C {lab_pin.sym} 220 1150 0 1 {name=l15 lab=PASS_P}
C {lab_pin.sym} 220 1120 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1120 0 0 {name=MPPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1090 0 1 {name=l17 lab=PASS_P}
C {lab_pin.sym} 480 1120 0 0 {name=l18 lab=SAE_B}
C {lab_pin.sym} 520 1150 0 1 {name=l19 lab=QL}
C {lab_pin.sym} 520 1120 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MNPASSE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l21 lab=QL}
C {lab_pin.sym} 780 1120 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 820 1150 0 1 {name=l23 lab=PASS_N}
C {lab_pin.sym} 820 1120 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1120 0 0 {name=MNPASS W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1090 0 1 {name=l25 lab=PASS_N}
C {lab_pin.sym} 1080 1120 0 0 {name=l26 lab=SO}
C {lab_pin.sym} 1120 1150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 1120 0 1 {name=l28 lab=VSS}
T {NMOS of PASS and PMOS of OUT strong, since a '0' read is the slow one} 200 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MPOUT W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 1380 1120 0 0 {name=l30 lab=QL}
C {lab_pin.sym} 1420 1150 0 1 {name=l31 lab=QLB}
C {lab_pin.sym} 1420 1120 0 1 {name=l32 lab=VDD}
T {drives the isolation gate and its wire} 1460 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1120 0 0 {name=MNOUT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1090 0 1 {name=l33 lab=QLB}
C {lab_pin.sym} 1680 1120 0 0 {name=l34 lab=QL}
C {lab_pin.sym} 1720 1150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1720 1120 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1120 0 0 {name=MPHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 1980 1120 0 0 {name=l38 lab=QLB}
C {lab_pin.sym} 2020 1150 0 1 {name=l39 lab=HOLD_P}
C {lab_pin.sym} 2020 1120 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1120 0 0 {name=MPHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1090 0 1 {name=l41 lab=HOLD_P}
C {lab_pin.sym} 2280 1120 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 2320 1150 0 1 {name=l43 lab=QL}
C {lab_pin.sym} 2320 1120 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1120 0 0 {name=MNHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1090 0 1 {name=l45 lab=QL}
C {lab_pin.sym} 2580 1120 0 0 {name=l46 lab=SAE_B}
C {lab_pin.sym} 2620 1150 0 1 {name=l47 lab=HOLD_N}
C {lab_pin.sym} 2620 1120 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1270 0 0 {name=MNHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1240 0 1 {name=l49 lab=HOLD_N}
C {lab_pin.sym} 180 1270 0 0 {name=l50 lab=QLB}
C {lab_pin.sym} 220 1300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 1270 0 1 {name=l52 lab=VSS}
