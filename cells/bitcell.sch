v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=BL}
C {ipin.sym} 40 80 0 0 {name=p2 lab=WL}
C {iopin.sym} 40 120 0 0 {name=p3 lab=VGND}
C {iopin.sym} 40 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 200 0 0 {name=p5 lab=VSS}
T {access} 200 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MA W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 180 320 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 220 350 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 220 320 0 1 {name=l4 lab=VSS}
T {long to hold write-0 contention from VGND near 50 uA; read current is still 25 times what the bitline needs} 260 310 0 0 0.2 0.2 {}
T {Q inverter} 200 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 480 0 0 {name=MPU W=0.42 L=0.6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 480 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 220 510 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 220 480 0 1 {name=l8 lab=VDD}
T {long and hvt, so that MA wins a write 0 at ss_hot while QB is coupled below ground} 260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=MPD W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 180 580 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 220 610 0 1 {name=l11 lab=VGND}
C {lab_pin.sym} 220 580 0 1 {name=l12 lab=VSS}
T {well stronger than MA for read stability} 260 570 0 0 0.2 0.2 {}
T {QB inverter} 700 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MPUB W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 480 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 720 510 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 720 480 0 1 {name=l16 lab=VDD}
T {standard Vt, so that QB recovers within the write-0 window at fs_cold; long for the write-1 trip} 760 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=MPDB W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 680 580 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 720 610 0 1 {name=l19 lab=X}
C {lab_pin.sym} 720 580 0 1 {name=l20 lab=VSS}
T {0.25 um2 for mismatch} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 680 0 0 {name=MCUT W=0.45 L=0.3 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l21 lab=X}
C {lab_pin.sym} 680 680 0 0 {name=l22 lab=BL}
C {lab_pin.sym} 720 710 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 680 0 1 {name=l24 lab=VSS}
T {cuts the QB pull-down while BL is low, so a write 0 can raise QB} 760 670 0 0 0.2 0.2 {}
