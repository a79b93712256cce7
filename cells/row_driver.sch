v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 480 0 0 {name=p1 lab=PA}
C {ipin.sym} 0 520 0 0 {name=p2 lab=PB}
C {ipin.sym} 0 560 0 0 {name=p3 lab=WLEN}
C {ipin.sym} 0 600 0 0 {name=p4 lab=VGEN}
C {ipin.sym} 0 640 0 0 {name=p5 lab=ISO}
C {ipin.sym} 0 680 0 0 {name=p6 lab=ISO_B}
C {opin.sym} 4400 -240 0 0 {name=p7 lab=WL}
C {opin.sym} 4400 -200 0 0 {name=p8 lab=VGND}
C {iopin.sym} 0 40 0 1 {name=p9 lab=VDDP}
C {iopin.sym} 0 0 0 1 {name=p10 lab=VDD}
C {iopin.sym} 0 420 0 1 {name=p11 lab=VSS}
T {wordline gate, driver and clamp} 100 -320 0 0 0.3 0.3 {}
T {virtual ground gate, driver and clamp} 2100 -320 0 0 0.3 0.3 {}
T {isolation delay on VDD} 4100 -320 0 0 0.3 0.3 {}
N 0 0 4240 0 {lab=VDD}
N 0 40 3480 40 {lab=VDDP}
N 0 420 4240 420 {lab=VSS}
N 0 480 2320 480 {lab=PA}
N 0 520 2480 520 {lab=PB}
N 0 560 120 560 {lab=WLEN}
N 0 600 2120 600 {lab=VGEN}
N 0 640 3720 640 {lab=ISO}
N 0 680 4180 680 {lab=ISO_B}
N 680 720 4280 720 {lab=ISO_D}
C {lab_wire.sym} 1000 720 0 0 {name=l1 lab=ISO_D}
N 220 70 220 40 {lab=VDDP}
N 220 100 240 100 {lab=VDD}
N 240 100 240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPWLE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 70 380 40 {lab=VDDP}
N 380 100 400 100 {lab=VDD}
N 400 100 400 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPWLA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 70 540 40 {lab=VDDP}
N 540 100 560 100 {lab=VDD}
N 560 100 560 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MPWLB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 150 540 150 {lab=WL_SEL_B}
N 220 130 220 170 {lab=WL_SEL_B}
N 380 130 380 150 {lab=WL_SEL_B}
N 540 130 540 225 {lab=WL_SEL_B}
N 540 225 700 225 {lab=WL_SEL_B}
C {lab_wire.sym} 600 225 0 0 {name=l2 lab=WL_SEL_B}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNWLE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, because each enable line
carries the gates of all 16 rows} 100 770 0 0 0.2 0.2 {}
N 220 230 220 240 {lab=WL_N1}
C {lab_wire.sym} 220 235 0 0 {name=l3 lab=WL_N1}
C {sky130_fd_pr/nfet_01v8.sym} 200 270 0 0 {name=MNWLA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 300 220 320 {lab=WL_N2}
C {lab_wire.sym} 220 310 0 0 {name=l4 lab=WL_N2}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MNWLB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 380 220 420 {lab=VSS}
N 220 200 240 200 {lab=VSS}
N 220 270 240 270 {lab=VSS}
N 220 350 240 350 {lab=VSS}
N 240 200 240 420 {lab=VSS}
N 180 100 120 100 {lab=WLEN}
N 180 200 120 200 {lab=WLEN}
N 120 100 120 560 {lab=WLEN}
N 180 270 140 270 {lab=PA}
N 140 270 140 480 {lab=PA}
N 340 100 320 100 {lab=PA}
N 320 100 320 480 {lab=PA}
N 180 350 160 350 {lab=PB}
N 160 350 160 520 {lab=PB}
N 500 100 480 100 {lab=PB}
N 480 100 480 520 {lab=PB}
N 780 70 780 40 {lab=VDDP}
N 780 100 800 100 {lab=VDD}
N 780 180 800 180 {lab=VDD}
N 800 180 800 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 0 {name=MPWLI W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, four times the pull-down
for a balanced select edge} 700 -140 0 0 0.2 0.2 {}
N 780 130 780 150 {lab=WL_PMID}
C {lab_wire.sym} 780 140 0 0 {name=l5 lab=WL_PMID}
C {sky130_fd_pr/pfet_01v8.sym} 760 180 0 0 {name=MPWLS W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 780 210 780 320 {lab=WL_SEL}
N 780 260 1140 260 {lab=WL_SEL}
N 940 260 940 320 {lab=WL_SEL}
C {lab_wire.sym} 1040 260 0 0 {name=l6 lab=WL_SEL}
C {sky130_fd_pr/nfet_01v8.sym} 760 350 0 0 {name=MNWLS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 350 0 0 {name=MNWLI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 380 780 420 {lab=VSS}
N 940 380 940 420 {lab=VSS}
N 780 350 800 350 {lab=VSS}
N 800 350 800 420 {lab=VSS}
N 940 350 960 350 {lab=VSS}
N 960 350 960 420 {lab=VSS}
N 740 180 700 180 {lab=WL_SEL_B}
N 740 350 700 350 {lab=WL_SEL_B}
N 700 180 700 350 {lab=WL_SEL_B}
N 740 100 680 100 {lab=ISO_D}
N 680 100 680 720 {lab=ISO_D}
N 900 350 880 350 {lab=ISO_D}
N 880 350 880 720 {lab=ISO_D}
N 1180 70 1180 40 {lab=VDDP}
N 1180 100 1200 100 {lab=VDD}
N 1200 100 1200 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 100 0 0 {name=MPWLD W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fanout near 2.6
into the WL driver} 1100 -140 0 0 0.2 0.2 {}
N 1180 130 1180 320 {lab=WL_DRV_B}
N 1140 100 1140 350 {lab=WL_SEL}
C {sky130_fd_pr/nfet_01v8.sym} 1160 350 0 0 {name=MNWLD W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 380 1180 420 {lab=VSS}
N 1180 350 1200 350 {lab=VSS}
N 1200 350 1200 420 {lab=VSS}
N 1180 225 1440 225 {lab=WL_DRV_B}
C {lab_wire.sym} 1280 225 0 0 {name=l7 lab=WL_DRV_B}
N 1480 70 1480 40 {lab=VDDP}
N 1480 100 1500 100 {lab=VDD}
N 1500 100 1500 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MPWLO W=4.5 L=0.15 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {charges 16 cell gates and 13 fF of
wire within the WL budget} 1400 -140 0 0 0.2 0.2 {}
N 1480 130 1480 320 {lab=WL}
N 1440 100 1440 350 {lab=WL_DRV_B}
C {sky130_fd_pr/nfet_01v8.sym} 1460 350 0 0 {name=MNWLO W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 380 1480 420 {lab=VSS}
N 1480 350 1500 350 {lab=VSS}
N 1500 350 1500 420 {lab=VSS}
N 1480 225 1860 225 {lab=WL}
N 1780 225 1780 320 {lab=WL}
N 1780 380 1780 420 {lab=VSS}
N 1780 350 1800 350 {lab=VSS}
N 1800 350 1800 420 {lab=VSS}
N 1740 350 1720 350 {lab=ISO_D}
N 1720 350 1720 720 {lab=ISO_D}
N 1860 225 1860 -240 {lab=WL}
N 1860 -240 4400 -240 {lab=WL}
N 2220 70 2220 40 {lab=VDDP}
N 2220 100 2240 100 {lab=VDD}
N 2240 100 2240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MPVGE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2380 70 2380 40 {lab=VDDP}
N 2380 100 2400 100 {lab=VDD}
N 2400 100 2400 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2360 100 0 0 {name=MPVGA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2540 70 2540 40 {lab=VDDP}
N 2540 100 2560 100 {lab=VDD}
N 2560 100 2560 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 100 0 0 {name=MPVGB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2220 150 2540 150 {lab=VG_SEL_B}
N 2220 130 2220 170 {lab=VG_SEL_B}
N 2380 130 2380 150 {lab=VG_SEL_B}
N 2540 130 2540 225 {lab=VG_SEL_B}
N 2540 225 2700 225 {lab=VG_SEL_B}
C {lab_wire.sym} 2600 225 0 0 {name=l8 lab=VG_SEL_B}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNVGE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, because each enable line
carries the gates of all 16 rows} 2100 770 0 0 0.2 0.2 {}
N 2220 230 2220 240 {lab=VG_N1}
C {lab_wire.sym} 2220 235 0 0 {name=l9 lab=VG_N1}
C {sky130_fd_pr/nfet_01v8.sym} 2200 270 0 0 {name=MNVGA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 300 2220 320 {lab=VG_N2}
C {lab_wire.sym} 2220 310 0 0 {name=l10 lab=VG_N2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=MNVGB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 380 2220 420 {lab=VSS}
N 2220 200 2240 200 {lab=VSS}
N 2220 270 2240 270 {lab=VSS}
N 2220 350 2240 350 {lab=VSS}
N 2240 200 2240 420 {lab=VSS}
N 2180 100 2120 100 {lab=VGEN}
N 2180 200 2120 200 {lab=VGEN}
N 2120 100 2120 600 {lab=VGEN}
N 2180 270 2140 270 {lab=PA}
N 2140 270 2140 480 {lab=PA}
N 2340 100 2320 100 {lab=PA}
N 2320 100 2320 480 {lab=PA}
N 2180 350 2160 350 {lab=PB}
N 2160 350 2160 520 {lab=PB}
N 2500 100 2480 100 {lab=PB}
N 2480 100 2480 520 {lab=PB}
N 2780 70 2780 40 {lab=VDDP}
N 2780 100 2800 100 {lab=VDD}
N 2780 180 2800 180 {lab=VDD}
N 2800 180 2800 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 100 0 0 {name=MPVGI W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, since the rising select
only starts the VGND pulse} 2700 -140 0 0 0.2 0.2 {}
N 2780 130 2780 150 {lab=VG_PMID}
C {lab_wire.sym} 2780 140 0 0 {name=l11 lab=VG_PMID}
C {sky130_fd_pr/pfet_01v8.sym} 2760 180 0 0 {name=MPVGS W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2780 210 2780 320 {lab=VG_SEL}
N 2780 260 3140 260 {lab=VG_SEL}
N 2940 260 2940 320 {lab=VG_SEL}
C {lab_wire.sym} 3040 260 0 0 {name=l12 lab=VG_SEL}
C {sky130_fd_pr/nfet_01v8.sym} 2760 350 0 0 {name=MNVGS W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 350 0 0 {name=MNVGI W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the select down fast when ISO
rises, so that VGND falls before WL} 2800 770 0 0 0.2 0.2 {}
N 2780 380 2780 420 {lab=VSS}
N 2940 380 2940 420 {lab=VSS}
N 2780 350 2800 350 {lab=VSS}
N 2800 350 2800 420 {lab=VSS}
N 2940 350 2960 350 {lab=VSS}
N 2960 350 2960 420 {lab=VSS}
N 2740 180 2700 180 {lab=VG_SEL_B}
N 2740 350 2700 350 {lab=VG_SEL_B}
N 2700 180 2700 350 {lab=VG_SEL_B}
N 2740 100 2680 100 {lab=ISO}
N 2680 100 2680 640 {lab=ISO}
N 2900 350 2880 350 {lab=ISO}
N 2880 350 2880 640 {lab=ISO}
N 3180 70 3180 40 {lab=VDDP}
N 3180 100 3200 100 {lab=VDD}
N 3200 100 3200 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3160 100 0 0 {name=MPVGD W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fanout near 4 into the 58 um driver,
wide for the VGND fall at slow PMOS} 3100 -140 0 0 0.2 0.2 {}
N 3180 130 3180 320 {lab=VG_DRV_B}
N 3140 100 3140 350 {lab=VG_SEL}
C {sky130_fd_pr/nfet_01v8.sym} 3160 350 0 0 {name=MNVGD W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VGND rises through this device
and the driver PMOS} 3100 850 0 0 0.2 0.2 {}
N 3180 380 3180 420 {lab=VSS}
N 3180 350 3200 350 {lab=VSS}
N 3200 350 3200 420 {lab=VSS}
N 3180 225 3440 225 {lab=VG_DRV_B}
C {lab_wire.sym} 3280 225 0 0 {name=l13 lab=VG_DRV_B}
N 3480 70 3480 40 {lab=VDDP}
N 3480 100 3500 100 {lab=VDD}
N 3500 100 3500 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3460 100 0 0 {name=MPVGO W=30 L=0.15 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 write-0 cells draw about 0.8 mA, and the
far VGND must stay within 150 mV of VDDP} 3400 -60 0 0 0.2 0.2 {}
N 3480 130 3480 320 {lab=VGND}
N 3440 100 3440 350 {lab=VG_DRV_B}
C {sky130_fd_pr/nfet_01v8.sym} 3460 350 0 0 {name=MNVGO W=28 L=0.15 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 mA of all-zero read current lifts the far
VGND by about 36 mV at ff_hot, wire included} 3400 930 0 0 0.2 0.2 {}
N 3480 380 3480 420 {lab=VSS}
N 3480 350 3500 350 {lab=VSS}
N 3500 350 3500 420 {lab=VSS}
N 3480 225 3860 225 {lab=VGND}
N 3780 225 3780 320 {lab=VGND}
T {wide to hold VGND under 50 mV at wake, while
the driver PMOS is partly on as VDDP ramps} 3700 1010 0 0 0.2 0.2 {}
N 3780 380 3780 420 {lab=VSS}
N 3780 350 3800 350 {lab=VSS}
N 3800 350 3800 420 {lab=VSS}
N 3740 350 3720 350 {lab=ISO}
N 3720 350 3720 640 {lab=ISO}
N 3860 225 3860 -200 {lab=VGND}
N 3860 -200 4400 -200 {lab=VGND}
N 4220 70 4220 0 {lab=VDD}
N 4220 100 4240 100 {lab=VDD}
N 4240 100 4240 0 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 100 0 0 {name=MPISO W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {slow on purpose, so that the WL gate and clamp
act after those of VGND when ISO rises} 4100 -140 0 0 0.2 0.2 {}
N 4220 130 4220 320 {lab=ISO_D}
N 4180 100 4180 350 {lab=ISO_B}
N 4180 350 4180 680 {lab=ISO_B}
C {sky130_fd_pr/nfet_01v8.sym} 4200 350 0 0 {name=MNISO W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 350 0 0 {name=MCVG W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 350 0 0 {name=MCWL W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long for sleep leakage} 4140 770 0 0 0.2 0.2 {}
N 4220 380 4220 420 {lab=VSS}
N 4220 350 4240 350 {lab=VSS}
N 4240 350 4240 420 {lab=VSS}
N 4220 225 4280 225 {lab=ISO_D}
N 4280 225 4280 720 {lab=ISO_D}
