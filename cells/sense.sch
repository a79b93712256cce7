v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 190 0 0 {name=p1 lab=BL}
C {ipin.sym} 0 480 0 0 {name=p2 lab=SAE}
C {ipin.sym} 0 520 0 0 {name=p3 lab=SAE_B}
C {opin.sym} 1400 -160 0 0 {name=p4 lab=SO}
C {opin.sym} 1400 -120 0 0 {name=p5 lab=QLB}
C {iopin.sym} 0 40 0 1 {name=p6 lab=VDDP}
C {iopin.sym} 0 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 420 0 1 {name=p8 lab=VSS}
T {skewed inverter, high trip} 160 -240 0 0 0.3 0.3 {}
T {between reads SO can only fall, so it is low whenever the bitline is precharged} 160 -200 0 0 0.2 0.2 {}
T {latch, open while SAE} 600 -240 0 0 0.3 0.3 {}
T {NMOS of PASS and PMOS of OUT strong, since a '0' read is the slow one} 600 560 0 0 0.2 0.2 {}
N 0 0 1260 0 {lab=VDD}
N 0 40 1260 40 {lab=VDDP}
N 0 420 1260 420 {lab=VSS}
N 0 480 1140 480 {lab=SAE}
N 0 520 1160 520 {lab=SAE_B}
N 220 70 220 40 {lab=VDDP}
N 220 100 240 100 {lab=VDD}
N 220 180 240 180 {lab=VDD}
N 240 180 240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPSENSE W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide against a weak pull-down, so the
trip sits near VDDP less a PMOS threshold} 260 80 0 0 0.2 0.2 {}
N 220 130 220 150 {lab=SENSE_P}
C {lab_wire.sym} 220 140 0 0 {name=l7 lab=SENSE_P}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MPSENSEE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off between reads, so a bitline left partway
down draws nothing; on the SO side, so its
drop does not cut MPSENSE's overdrive} 260 160 0 0 0.2 0.2 {}
N 220 210 220 240 {lab=SO}
N 0 190 160 190 {lab=BL}
N 180 100 160 100 {lab=BL}
N 160 100 160 270 {lab=BL}
N 160 270 180 270 {lab=BL}
N 180 180 120 180 {lab=SAE_B}
N 120 180 120 520 {lab=SAE_B}
C {sky130_fd_pr/nfet_01v8.sym} 200 270 0 0 {name=MNSENSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {short, so that the bitline carries
a small gate} 260 250 0 0 0.2 0.2 {}
N 220 300 220 320 {lab=SENSE_N}
C {lab_wire.sym} 220 310 0 0 {name=l1 lab=SENSE_N}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MNLIMIT W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long and always on, so the pull-down
stays weak without a long gate on
the bitline} 260 330 0 0 0.2 0.2 {}
N 180 350 140 350 {lab=VDDP}
N 140 350 140 40 {lab=VDDP}
N 220 380 220 420 {lab=VSS}
N 220 270 240 270 {lab=VSS}
N 220 350 240 350 {lab=VSS}
N 240 270 240 420 {lab=VSS}
N 220 225 620 225 {lab=SO}
N 400 225 400 -160 {lab=SO}
N 400 -160 1400 -160 {lab=SO}
N 720 70 720 40 {lab=VDDP}
N 720 100 740 100 {lab=VDD}
N 720 180 740 180 {lab=VDD}
N 740 180 740 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 130 720 150 {lab=PASS_P}
C {lab_wire.sym} 720 140 0 0 {name=l2 lab=PASS_P}
C {sky130_fd_pr/pfet_01v8.sym} 700 180 0 0 {name=MPPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 210 720 240 {lab=QL}
C {sky130_fd_pr/nfet_01v8.sym} 700 270 0 0 {name=MNPASSE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 300 720 320 {lab=PASS_N}
C {lab_wire.sym} 720 310 0 0 {name=l3 lab=PASS_N}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MNPASS W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 380 720 420 {lab=VSS}
N 720 270 740 270 {lab=VSS}
N 720 350 740 350 {lab=VSS}
N 740 270 740 420 {lab=VSS}
N 680 100 620 100 {lab=SO}
N 680 350 620 350 {lab=SO}
N 620 100 620 350 {lab=SO}
N 680 180 640 180 {lab=SAE_B}
N 640 180 640 520 {lab=SAE_B}
N 680 270 660 270 {lab=SAE}
N 660 270 660 480 {lab=SAE}
N 720 225 880 225 {lab=QL}
C {lab_wire.sym} 760 225 0 0 {name=l4 lab=QL}
N 920 70 920 40 {lab=VDDP}
N 920 100 940 100 {lab=VDD}
N 940 100 940 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPOUT W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the isolation gate
and its wire} 960 80 0 0 0.2 0.2 {}
N 920 130 920 320 {lab=QLB}
N 880 100 880 350 {lab=QL}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MNOUT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 380 920 420 {lab=VSS}
N 920 350 940 350 {lab=VSS}
N 940 350 940 420 {lab=VSS}
N 920 225 1120 225 {lab=QLB}
N 1020 225 1020 -120 {lab=QLB}
N 1020 -120 1400 -120 {lab=QLB}
N 1220 70 1220 40 {lab=VDDP}
N 1220 100 1240 100 {lab=VDD}
N 1220 180 1240 180 {lab=VDD}
N 1240 180 1240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 130 1220 150 {lab=HOLD_P}
C {lab_wire.sym} 1220 140 0 0 {name=l5 lab=HOLD_P}
C {sky130_fd_pr/pfet_01v8.sym} 1200 180 0 0 {name=MPHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 210 1220 240 {lab=QL}
C {sky130_fd_pr/nfet_01v8.sym} 1200 270 0 0 {name=MNHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 300 1220 320 {lab=HOLD_N}
C {lab_wire.sym} 1220 310 0 0 {name=l6 lab=HOLD_N}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MNHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 380 1220 420 {lab=VSS}
N 1220 270 1240 270 {lab=VSS}
N 1220 350 1240 350 {lab=VSS}
N 1240 270 1240 420 {lab=VSS}
N 1180 100 1120 100 {lab=QLB}
N 1180 350 1120 350 {lab=QLB}
N 1120 100 1120 350 {lab=QLB}
N 1180 180 1140 180 {lab=SAE}
N 1140 180 1140 480 {lab=SAE}
N 1180 270 1160 270 {lab=SAE_B}
N 1160 270 1160 520 {lab=SAE_B}
N 1220 225 1280 225 {lab=QL}
N 1280 225 1280 450 {lab=QL}
N 1280 450 800 450 {lab=QL}
N 800 450 800 225 {lab=QL}
