v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=PIN}
C {ipin.sym} 0 225 0 0 {name=p2 lab=CK}
C {ipin.sym} 0 300 0 0 {name=p8 lab=CKB}
C {opin.sym} 3700 -120 0 0 {name=p3 lab=DL}
C {opin.sym} 3700 225 0 0 {name=p4 lab=DLB}
C {iopin.sym} 0 40 0 1 {name=p5 lab=VDDP}
C {iopin.sym} 0 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 420 0 1 {name=p7 lab=VSS}
T {clock pair} 160 -200 0 0 0.3 0.3 {}
T {input gate and hold delay} 620 -200 0 0 0.3 0.3 {}
T {master, open while CK is low} 1460 -200 0 0 0.3 0.3 {}
T {slave, open while CK is high} 2460 -200 0 0 0.3 0.3 {}
T {complement} 3440 -200 0 0 0.3 0.3 {}
N 0 0 3540 0 {lab=VDD}
N 0 40 3520 40 {lab=VDDP}
N 0 420 3540 420 {lab=VSS}
N 300 480 2860 480 {lab=CKB}
N 500 520 2840 520 {lab=CK}
C {lab_wire.sym} 1000 480 0 0 {name=l1 lab=CKB}
C {lab_wire.sym} 1000 520 0 0 {name=l2 lab=CK}
N 0 225 500 225 {lab=CK}
N 500 225 500 520 {lab=CK}
N 0 300 300 300 {lab=CKB}
N 300 300 300 480 {lab=CKB}
T {a pair of lines shared by every latch
on the clock. CKB leads CK by a small
inverter, so the master closes as CK rises} 140 -150 0 0 0.2 0.2 {}
N 0 -80 640 -80 {lab=PIN}
N 640 -80 640 350 {lab=PIN}
N 640 100 680 100 {lab=PIN}
N 640 350 680 350 {lab=PIN}
N 720 70 720 40 {lab=VDDP}
N 720 100 740 100 {lab=VDD}
N 720 180 740 180 {lab=VDD}
N 740 180 740 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPIN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 130 720 150 {lab=HOLD_P}
C {lab_wire.sym} 720 140 0 0 {name=l3 lab=HOLD_P}
C {sky130_fd_pr/pfet_01v8.sym} 700 180 0 0 {name=MPSLOW W=0.42 L=1.7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 210 720 320 {lab=SLOW}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MNIN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 380 720 420 {lab=VSS}
N 720 350 740 350 {lab=VSS}
N 740 350 740 420 {lab=VSS}
N 680 180 620 180 {lab=VSS}
N 620 180 620 420 {lab=VSS}
N 720 225 960 225 {lab=SLOW}
C {lab_wire.sym} 820 225 0 0 {name=l5 lab=SLOW}
T {each input edge passes one long, always-on PMOS,
which sets the hold delay at every corner. An NMOS
limiter would form its channel on every edge, at
twice the energy for each nanosecond of delay} 760 -150 0 0 0.2 0.2 {}
N 1020 70 1020 40 {lab=VDDP}
N 1020 100 1040 100 {lab=VDD}
N 1040 180 1040 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPDEL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 130 1020 150 {lab=DEL_P}
C {lab_wire.sym} 1020 140 0 0 {name=l18 lab=DEL_P}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=MPDSLOW W=0.42 L=1.7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 180 1040 180 {lab=VDD}
N 980 180 940 180 {lab=VSS}
N 940 180 940 420 {lab=VSS}
N 1020 210 1020 320 {lab=DELAY}
N 960 100 960 350 {lab=SLOW}
N 960 100 980 100 {lab=SLOW}
N 960 350 980 350 {lab=SLOW}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MNDEL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 380 1020 420 {lab=VSS}
N 1020 350 1040 350 {lab=VSS}
N 1040 350 1040 420 {lab=VSS}
N 1020 225 1520 225 {lab=DELAY}
C {lab_wire.sym} 1200 225 0 0 {name=l6 lab=DELAY}
N 1620 70 1620 40 {lab=VDDP}
N 1620 100 1640 100 {lab=VDD}
N 1620 180 1640 180 {lab=VDD}
N 1640 180 1640 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPMPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 130 1620 150 {lab=MPASS_P}
C {lab_wire.sym} 1620 140 0 0 {name=l7 lab=MPASS_P}
C {sky130_fd_pr/pfet_01v8.sym} 1600 180 0 0 {name=MPMPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 210 1620 240 {lab=MASTER}
C {sky130_fd_pr/nfet_01v8.sym} 1600 270 0 0 {name=MNMPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 300 1620 320 {lab=MPASS_N}
C {lab_wire.sym} 1620 310 0 0 {name=l8 lab=MPASS_N}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MNMPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 380 1620 420 {lab=VSS}
N 1620 270 1640 270 {lab=VSS}
N 1620 350 1640 350 {lab=VSS}
N 1640 270 1640 420 {lab=VSS}
N 1580 100 1520 100 {lab=DELAY}
N 1580 350 1520 350 {lab=DELAY}
N 1520 100 1520 350 {lab=DELAY}
N 1580 180 1540 180 {lab=CK}
N 1540 180 1540 520 {lab=CK}
N 1580 270 1560 270 {lab=CKB}
N 1560 270 1560 480 {lab=CKB}
N 1620 225 1920 225 {lab=MASTER}
C {lab_wire.sym} 1700 225 0 0 {name=l9 lab=MASTER}
N 1920 70 1920 40 {lab=VDDP}
N 1920 100 1940 100 {lab=VDD}
N 1920 180 1940 180 {lab=VDD}
N 1940 180 1940 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPMINV W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=MNMINV W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MPMHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1920 130 1920 150 {lab=MHOLD_P}
C {lab_wire.sym} 1920 140 0 0 {name=l10 lab=MHOLD_P}
C {sky130_fd_pr/pfet_01v8.sym} 1900 180 0 0 {name=MPMHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1920 210 1920 240 {lab=MASTER}
C {sky130_fd_pr/nfet_01v8.sym} 1900 270 0 0 {name=MNMHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 300 1920 320 {lab=MHOLD_N}
C {lab_wire.sym} 1920 310 0 0 {name=l11 lab=MHOLD_N}
C {sky130_fd_pr/nfet_01v8.sym} 1900 350 0 0 {name=MNMHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 380 1920 420 {lab=VSS}
N 1920 270 1940 270 {lab=VSS}
N 1920 350 1940 350 {lab=VSS}
N 1940 270 1940 420 {lab=VSS}
N 1880 100 1820 100 {lab=MASTER_B}
N 1880 350 1820 350 {lab=MASTER_B}
N 1820 100 1820 350 {lab=MASTER_B}
N 1880 180 1840 180 {lab=CKB}
N 1840 180 1840 480 {lab=CKB}
N 1880 270 1860 270 {lab=CK}
N 1860 270 1860 520 {lab=CK}
N 1920 225 2180 225 {lab=MASTER}
N 2220 70 2220 40 {lab=VDDP}
N 2220 100 2240 100 {lab=VDD}
N 2240 100 2240 0 {lab=VDD}
N 2220 130 2220 320 {lab=MASTER_B}
N 2180 100 2180 350 {lab=MASTER}
N 2220 380 2220 420 {lab=VSS}
N 2220 350 2240 350 {lab=VSS}
N 2240 350 2240 420 {lab=VSS}
N 2220 225 2520 225 {lab=MASTER_B}
C {lab_wire.sym} 2360 225 0 0 {name=l12 lab=MASTER_B}
N 2260 225 2260 450 {lab=MASTER_B}
N 2260 450 1820 450 {lab=MASTER_B}
N 1820 450 1820 350 {lab=MASTER_B}
N 2620 70 2620 40 {lab=VDDP}
N 2620 100 2640 100 {lab=VDD}
N 2620 180 2640 180 {lab=VDD}
N 2640 180 2640 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MPSPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 130 2620 150 {lab=SPASS_P}
C {lab_wire.sym} 2620 140 0 0 {name=l13 lab=SPASS_P}
C {sky130_fd_pr/pfet_01v8.sym} 2600 180 0 0 {name=MPSPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2620 210 2620 240 {lab=SLAVE}
C {sky130_fd_pr/nfet_01v8.sym} 2600 270 0 0 {name=MNSPASSE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 300 2620 320 {lab=SPASS_N}
C {lab_wire.sym} 2620 310 0 0 {name=l14 lab=SPASS_N}
C {sky130_fd_pr/nfet_01v8.sym} 2600 350 0 0 {name=MNSPASS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 380 2620 420 {lab=VSS}
N 2620 270 2640 270 {lab=VSS}
N 2620 350 2640 350 {lab=VSS}
N 2640 270 2640 420 {lab=VSS}
N 2580 100 2520 100 {lab=MASTER_B}
N 2580 350 2520 350 {lab=MASTER_B}
N 2520 100 2520 350 {lab=MASTER_B}
N 2580 180 2540 180 {lab=CKB}
N 2540 180 2540 480 {lab=CKB}
N 2580 270 2560 270 {lab=CK}
N 2560 270 2560 520 {lab=CK}
N 2620 225 2920 225 {lab=SLAVE}
C {lab_wire.sym} 2700 225 0 0 {name=l15 lab=SLAVE}
N 2920 70 2920 40 {lab=VDDP}
N 2920 100 2940 100 {lab=VDD}
N 2920 180 2940 180 {lab=VDD}
N 2940 180 2940 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=MPSINV W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 350 0 0 {name=MNSINV W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 100 0 0 {name=MPSHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2920 130 2920 150 {lab=SHOLD_P}
C {lab_wire.sym} 2920 140 0 0 {name=l16 lab=SHOLD_P}
C {sky130_fd_pr/pfet_01v8.sym} 2900 180 0 0 {name=MPSHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2920 210 2920 240 {lab=SLAVE}
C {sky130_fd_pr/nfet_01v8.sym} 2900 270 0 0 {name=MNSHOLDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2920 300 2920 320 {lab=SHOLD_N}
C {lab_wire.sym} 2920 310 0 0 {name=l17 lab=SHOLD_N}
C {sky130_fd_pr/nfet_01v8.sym} 2900 350 0 0 {name=MNSHOLD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2920 380 2920 420 {lab=VSS}
N 2920 270 2940 270 {lab=VSS}
N 2920 350 2940 350 {lab=VSS}
N 2940 270 2940 420 {lab=VSS}
N 2880 100 2820 100 {lab=DL}
N 2880 350 2820 350 {lab=DL}
N 2820 100 2820 350 {lab=DL}
N 2880 180 2840 180 {lab=CK}
N 2840 180 2840 520 {lab=CK}
N 2880 270 2860 270 {lab=CKB}
N 2860 270 2860 480 {lab=CKB}
N 2920 225 3180 225 {lab=SLAVE}
T {drives the decoder or driver
inputs and their wire} 3160 -70 0 0 0.2 0.2 {}
N 3220 70 3220 40 {lab=VDDP}
N 3220 100 3240 100 {lab=VDD}
N 3240 100 3240 0 {lab=VDD}
N 3220 130 3220 320 {lab=DL}
N 3180 100 3180 350 {lab=SLAVE}
N 3220 380 3220 420 {lab=VSS}
N 3220 350 3240 350 {lab=VSS}
N 3240 350 3240 420 {lab=VSS}
N 3220 225 3480 225 {lab=DL}
N 3260 225 3260 450 {lab=DL}
N 3260 450 2820 450 {lab=DL}
N 2820 450 2820 350 {lab=DL}
N 3360 225 3360 -120 {lab=DL}
N 3360 -120 3700 -120 {lab=DL}
N 3520 70 3520 40 {lab=VDDP}
N 3520 100 3540 100 {lab=VDD}
N 3540 100 3540 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MPCOMP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3520 130 3520 320 {lab=DLB}
N 3480 100 3480 350 {lab=DL}
C {sky130_fd_pr/nfet_01v8.sym} 3500 350 0 0 {name=MNCOMP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3520 380 3520 420 {lab=VSS}
N 3520 350 3540 350 {lab=VSS}
N 3540 350 3540 420 {lab=VSS}
N 3520 225 3700 225 {lab=DLB}
