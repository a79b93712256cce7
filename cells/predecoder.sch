v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 480 0 0 {name=p1 lab=A0}
C {ipin.sym} 0 520 0 0 {name=p2 lab=A0B}
C {ipin.sym} 0 560 0 0 {name=p3 lab=A1}
C {ipin.sym} 0 600 0 0 {name=p4 lab=A1B}
C {opin.sym} 700 -120 3 0 {name=p5 lab=P0}
C {opin.sym} 1400 -120 3 0 {name=p6 lab=P1}
C {opin.sym} 2100 -120 3 0 {name=p7 lab=P2}
C {opin.sym} 2800 -120 3 0 {name=p8 lab=P3}
C {iopin.sym} 0 40 0 1 {name=p9 lab=VDDP}
C {iopin.sym} 0 0 0 1 {name=p10 lab=VDD}
C {iopin.sym} 0 420 0 1 {name=p11 lab=VSS}
N 0 0 2740 0 {lab=VDD}
N 0 40 2720 40 {lab=VDDP}
N 0 420 2740 420 {lab=VSS}
N 0 480 2240 480 {lab=A0}
N 0 520 1540 520 {lab=A0B}
N 0 560 2420 560 {lab=A1}
N 0 600 1020 600 {lab=A1B}
T {P0 = A0B and A1B} 140 -240 0 0 0.3 0.3 {}
N 220 70 220 40 {lab=VDDP}
N 220 100 240 100 {lab=VDD}
N 240 100 240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP0A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 70 380 40 {lab=VDDP}
N 380 100 400 100 {lab=VDD}
N 400 100 400 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MP0B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 130 220 240 {lab=P0_B}
N 380 130 380 180 {lab=P0_B}
N 220 180 580 180 {lab=P0_B}
C {lab_wire.sym} 460 180 0 0 {name=l1 lab=P0_B}
C {sky130_fd_pr/nfet_01v8.sym} 200 270 0 0 {name=MN0A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 300 220 320 {lab=P0_MID}
C {lab_wire.sym} 220 310 0 0 {name=l2 lab=P0_MID}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MN0B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 380 220 420 {lab=VSS}
N 220 270 240 270 {lab=VSS}
N 220 350 240 350 {lab=VSS}
N 240 270 240 420 {lab=VSS}
N 180 100 140 100 {lab=A0B}
N 180 270 140 270 {lab=A0B}
N 140 100 140 520 {lab=A0B}
N 180 350 160 350 {lab=A1B}
N 160 350 160 600 {lab=A1B}
N 340 100 320 100 {lab=A1B}
N 320 100 320 600 {lab=A1B}
N 620 70 620 40 {lab=VDDP}
N 620 100 640 100 {lab=VDD}
N 640 100 640 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MP0O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 130 620 320 {lab=P0}
N 580 100 580 350 {lab=P0_B}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MN0O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 380 620 420 {lab=VSS}
N 620 350 640 350 {lab=VSS}
N 640 350 640 420 {lab=VSS}
N 620 225 700 225 {lab=P0}
N 700 225 700 -120 {lab=P0}
T {P1 = A0 and A1B} 840 -240 0 0 0.3 0.3 {}
N 920 70 920 40 {lab=VDDP}
N 920 100 940 100 {lab=VDD}
N 940 100 940 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1080 70 1080 40 {lab=VDDP}
N 1080 100 1100 100 {lab=VDD}
N 1100 100 1100 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MP1B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 130 920 240 {lab=P1_B}
N 1080 130 1080 180 {lab=P1_B}
N 920 180 1280 180 {lab=P1_B}
C {lab_wire.sym} 1160 180 0 0 {name=l3 lab=P1_B}
C {sky130_fd_pr/nfet_01v8.sym} 900 270 0 0 {name=MN1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 300 920 320 {lab=P1_MID}
C {lab_wire.sym} 920 310 0 0 {name=l4 lab=P1_MID}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MN1B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 380 920 420 {lab=VSS}
N 920 270 940 270 {lab=VSS}
N 920 350 940 350 {lab=VSS}
N 940 270 940 420 {lab=VSS}
N 880 100 840 100 {lab=A0}
N 880 270 840 270 {lab=A0}
N 840 100 840 480 {lab=A0}
N 880 350 860 350 {lab=A1B}
N 860 350 860 600 {lab=A1B}
N 1040 100 1020 100 {lab=A1B}
N 1020 100 1020 600 {lab=A1B}
N 1320 70 1320 40 {lab=VDDP}
N 1320 100 1340 100 {lab=VDD}
N 1340 100 1340 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP1O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 130 1320 320 {lab=P1}
N 1280 100 1280 350 {lab=P1_B}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MN1O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 380 1320 420 {lab=VSS}
N 1320 350 1340 350 {lab=VSS}
N 1340 350 1340 420 {lab=VSS}
N 1320 225 1400 225 {lab=P1}
N 1400 225 1400 -120 {lab=P1}
T {P2 = A0B and A1} 1540 -240 0 0 0.3 0.3 {}
N 1620 70 1620 40 {lab=VDDP}
N 1620 100 1640 100 {lab=VDD}
N 1640 100 1640 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1780 70 1780 40 {lab=VDDP}
N 1780 100 1800 100 {lab=VDD}
N 1800 100 1800 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=MP2B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 130 1620 240 {lab=P2_B}
N 1780 130 1780 180 {lab=P2_B}
N 1620 180 1980 180 {lab=P2_B}
C {lab_wire.sym} 1860 180 0 0 {name=l5 lab=P2_B}
C {sky130_fd_pr/nfet_01v8.sym} 1600 270 0 0 {name=MN2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 300 1620 320 {lab=P2_MID}
C {lab_wire.sym} 1620 310 0 0 {name=l6 lab=P2_MID}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MN2B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 380 1620 420 {lab=VSS}
N 1620 270 1640 270 {lab=VSS}
N 1620 350 1640 350 {lab=VSS}
N 1640 270 1640 420 {lab=VSS}
N 1580 100 1540 100 {lab=A0B}
N 1580 270 1540 270 {lab=A0B}
N 1540 100 1540 520 {lab=A0B}
N 1580 350 1560 350 {lab=A1}
N 1560 350 1560 560 {lab=A1}
N 1740 100 1720 100 {lab=A1}
N 1720 100 1720 560 {lab=A1}
N 2020 70 2020 40 {lab=VDDP}
N 2020 100 2040 100 {lab=VDD}
N 2040 100 2040 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MP2O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 130 2020 320 {lab=P2}
N 1980 100 1980 350 {lab=P2_B}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=MN2O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2020 380 2020 420 {lab=VSS}
N 2020 350 2040 350 {lab=VSS}
N 2040 350 2040 420 {lab=VSS}
N 2020 225 2100 225 {lab=P2}
N 2100 225 2100 -120 {lab=P2}
T {P3 = A0 and A1} 2240 -240 0 0 0.3 0.3 {}
N 2320 70 2320 40 {lab=VDDP}
N 2320 100 2340 100 {lab=VDD}
N 2340 100 2340 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MP3A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 70 2480 40 {lab=VDDP}
N 2480 100 2500 100 {lab=VDD}
N 2500 100 2500 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2460 100 0 0 {name=MP3B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 130 2320 240 {lab=P3_B}
N 2480 130 2480 180 {lab=P3_B}
N 2320 180 2680 180 {lab=P3_B}
C {lab_wire.sym} 2560 180 0 0 {name=l7 lab=P3_B}
C {sky130_fd_pr/nfet_01v8.sym} 2300 270 0 0 {name=MN3A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 300 2320 320 {lab=P3_MID}
C {lab_wire.sym} 2320 310 0 0 {name=l8 lab=P3_MID}
C {sky130_fd_pr/nfet_01v8.sym} 2300 350 0 0 {name=MN3B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 380 2320 420 {lab=VSS}
N 2320 270 2340 270 {lab=VSS}
N 2320 350 2340 350 {lab=VSS}
N 2340 270 2340 420 {lab=VSS}
N 2280 100 2240 100 {lab=A0}
N 2280 270 2240 270 {lab=A0}
N 2240 100 2240 480 {lab=A0}
N 2280 350 2260 350 {lab=A1}
N 2260 350 2260 560 {lab=A1}
N 2440 100 2420 100 {lab=A1}
N 2420 100 2420 560 {lab=A1}
N 2720 70 2720 40 {lab=VDDP}
N 2720 100 2740 100 {lab=VDD}
N 2740 100 2740 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MP3O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 130 2720 320 {lab=P3}
N 2680 100 2680 350 {lab=P3_B}
C {sky130_fd_pr/nfet_01v8.sym} 2700 350 0 0 {name=MN3O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 380 2720 420 {lab=VSS}
N 2720 350 2740 350 {lab=VSS}
N 2740 350 2740 420 {lab=VSS}
N 2720 225 2800 225 {lab=P3}
N 2800 225 2800 -120 {lab=P3}
