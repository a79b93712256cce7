v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 600 0 1 {name=p1 lab=BL}
C {ipin.sym} 0 160 0 0 {name=p2 lab=WL}
C {iopin.sym} 320 680 1 0 {name=p3 lab=VGND}
C {iopin.sym} 0 0 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 540 0 1 {name=p5 lab=VSS}
T {access} 20 -80 0 0 0.3 0.3 {}
T {Q inverter} 280 -80 0 0 0.3 0.3 {}
T {QB inverter} 860 -80 0 0 0.3 0.3 {}
N 0 0 960 0 {lab=VDD}
N 0 540 960 540 {lab=VSS}
N 0 600 860 600 {lab=BL}
N 0 160 200 160 {lab=WL}
N 200 160 200 220 {lab=WL}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 3 1 {name=MA W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long to hold write-0 contention from VGND
near 50 uA; read current is still 25 times
what the bitline needs} 20 40 0 0 0.2 0.2 {}
N 170 260 100 260 {lab=BL}
N 100 260 100 600 {lab=BL}
N 200 260 200 540 {lab=VSS}
N 230 260 320 260 {lab=Q}
N 320 70 320 0 {lab=VDD}
N 320 100 300 100 {lab=VDD}
N 300 100 300 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 100 0 1 {name=MPU W=0.42 L=0.6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {long and hvt, so that MA wins a write 0 at
ss_hot while QB is coupled below ground} 400 70 0 0 0.2 0.2 {}
N 320 130 320 320 {lab=Q}
C {lab_wire.sym} 320 240 0 0 {name=l1 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 340 350 0 1 {name=MPD W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {well stronger than MA for read stability} 400 330 0 0 0.2 0.2 {}
N 320 350 300 350 {lab=VSS}
N 300 350 300 540 {lab=VSS}
N 320 380 320 680 {lab=VGND}
N 360 100 360 350 {lab=QB}
N 320 160 880 160 {lab=Q}
N 360 200 920 200 {lab=QB}
N 920 70 920 0 {lab=VDD}
N 920 100 940 100 {lab=VDD}
N 940 100 940 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPUB W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {standard Vt, so that QB recovers within the
write-0 window at fs_cold; long for the
write-1 trip} 980 70 0 0 0.2 0.2 {}
N 920 130 920 240 {lab=QB}
C {lab_wire.sym} 920 150 0 0 {name=l2 lab=QB}
N 880 100 880 270 {lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 900 270 0 0 {name=MPDB W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.25 um2 for mismatch} 980 250 0 0 0.2 0.2 {}
N 920 300 920 320 {lab=X}
C {lab_wire.sym} 920 310 0 0 {name=l3 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MCUT W=0.45 L=0.3 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cuts the QB pull-down while BL is low,
so a write 0 can raise QB} 980 340 0 0 0.2 0.2 {}
N 880 350 860 350 {lab=BL}
N 860 350 860 600 {lab=BL}
N 920 380 920 540 {lab=VSS}
N 920 270 940 270 {lab=VSS}
N 920 350 940 350 {lab=VSS}
N 940 270 940 540 {lab=VSS}
