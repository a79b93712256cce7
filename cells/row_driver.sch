v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=PA}
C {ipin.sym} 40 80 0 0 {name=p2 lab=PB}
C {ipin.sym} 40 120 0 0 {name=p3 lab=WLEN}
C {ipin.sym} 40 160 0 0 {name=p4 lab=VGEN}
C {ipin.sym} 40 200 0 0 {name=p5 lab=ISO}
C {ipin.sym} 40 240 0 0 {name=p6 lab=ISO_B}
C {opin.sym} 40 280 0 0 {name=p7 lab=WL}
C {opin.sym} 40 320 0 0 {name=p8 lab=VGND}
C {iopin.sym} 40 360 0 0 {name=p9 lab=VDDP}
C {iopin.sym} 40 400 0 0 {name=p10 lab=VDD}
C {iopin.sym} 40 440 0 0 {name=p11 lab=VSS}
T {wordline gate and driver} 200 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MPWLE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 380 0 0 {name=l2 lab=WLEN}
C {lab_pin.sym} 220 410 0 1 {name=l3 lab=WL_SEL_B}
C {lab_pin.sym} 220 380 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=MPWLA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 480 380 0 0 {name=l6 lab=PA}
C {lab_pin.sym} 520 410 0 1 {name=l7 lab=WL_SEL_B}
C {lab_pin.sym} 520 380 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 380 0 0 {name=MPWLB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 780 380 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 410 0 1 {name=l11 lab=WL_SEL_B}
C {lab_pin.sym} 820 380 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNWLE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l13 lab=WL_SEL_B}
C {lab_pin.sym} 180 500 0 0 {name=l14 lab=WLEN}
C {lab_pin.sym} 220 530 0 1 {name=l15 lab=WL_N1}
C {lab_pin.sym} 220 500 0 1 {name=l16 lab=VSS}
T {small, because each enable line carries the gates of all 16 rows} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNWLA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l17 lab=WL_N1}
C {lab_pin.sym} 180 600 0 0 {name=l18 lab=PA}
C {lab_pin.sym} 220 630 0 1 {name=l19 lab=WL_N2}
C {lab_pin.sym} 220 600 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNWLB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l21 lab=WL_N2}
C {lab_pin.sym} 180 700 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 220 730 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 380 0 0 {name=MPWLI W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 350 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 1080 380 0 0 {name=l26 lab=ISO_D}
C {lab_pin.sym} 1120 410 0 1 {name=l27 lab=WL_PMID}
C {lab_pin.sym} 1120 380 0 1 {name=l28 lab=VDD}
T {series pair, four times the pull-down for a balanced select edge} 1160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=MPWLS W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l29 lab=WL_PMID}
C {lab_pin.sym} 1080 480 0 0 {name=l30 lab=WL_SEL_B}
C {lab_pin.sym} 1120 510 0 1 {name=l31 lab=WL_SEL}
C {lab_pin.sym} 1120 480 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MNWLS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l33 lab=WL_SEL}
C {lab_pin.sym} 1080 600 0 0 {name=l34 lab=WL_SEL_B}
C {lab_pin.sym} 1120 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MNWLI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l37 lab=WL_SEL}
C {lab_pin.sym} 1080 700 0 0 {name=l38 lab=ISO_D}
C {lab_pin.sym} 1120 730 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 380 0 0 {name=MPWLD W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 350 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 1480 380 0 0 {name=l42 lab=WL_SEL}
C {lab_pin.sym} 1520 410 0 1 {name=l43 lab=WL_DRV_B}
C {lab_pin.sym} 1520 380 0 1 {name=l44 lab=VDD}
T {fanout near 2.6 into the WL driver} 1560 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNWLD W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l45 lab=WL_DRV_B}
C {lab_pin.sym} 1480 500 0 0 {name=l46 lab=WL_SEL}
C {lab_pin.sym} 1520 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 380 0 0 {name=MPWLO W=4.5 L=0.15 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 350 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 1880 380 0 0 {name=l50 lab=WL_DRV_B}
C {lab_pin.sym} 1920 410 0 1 {name=l51 lab=WL}
C {lab_pin.sym} 1920 380 0 1 {name=l52 lab=VDD}
T {charges 16 cell gates and 13 fF of wire within the WL budget} 1960 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MNWLO W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l53 lab=WL}
C {lab_pin.sym} 1880 500 0 0 {name=l54 lab=WL_DRV_B}
C {lab_pin.sym} 1920 530 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1920 500 0 1 {name=l56 lab=VSS}
T {virtual ground gate and driver} 200 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=MPVGE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 180 980 0 0 {name=l58 lab=VGEN}
C {lab_pin.sym} 220 1010 0 1 {name=l59 lab=VG_SEL_B}
C {lab_pin.sym} 220 980 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 980 0 0 {name=MPVGA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 950 0 1 {name=l61 lab=VDDP}
C {lab_pin.sym} 480 980 0 0 {name=l62 lab=PA}
C {lab_pin.sym} 520 1010 0 1 {name=l63 lab=VG_SEL_B}
C {lab_pin.sym} 520 980 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 980 0 0 {name=MPVGB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l65 lab=VDDP}
C {lab_pin.sym} 780 980 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 820 1010 0 1 {name=l67 lab=VG_SEL_B}
C {lab_pin.sym} 820 980 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MNVGE W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l69 lab=VG_SEL_B}
C {lab_pin.sym} 180 1100 0 0 {name=l70 lab=VGEN}
C {lab_pin.sym} 220 1130 0 1 {name=l71 lab=VG_N1}
C {lab_pin.sym} 220 1100 0 1 {name=l72 lab=VSS}
T {small, because each enable line carries the gates of all 16 rows} 260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNVGA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l73 lab=VG_N1}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=PA}
C {lab_pin.sym} 220 1230 0 1 {name=l75 lab=VG_N2}
C {lab_pin.sym} 220 1200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNVGB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l77 lab=VG_N2}
C {lab_pin.sym} 180 1300 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 220 1330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 1300 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 980 0 0 {name=MPVGI W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 950 0 1 {name=l81 lab=VDDP}
C {lab_pin.sym} 1080 980 0 0 {name=l82 lab=ISO}
C {lab_pin.sym} 1120 1010 0 1 {name=l83 lab=VG_PMID}
C {lab_pin.sym} 1120 980 0 1 {name=l84 lab=VDD}
T {series pair, since the rising select only starts the VGND pulse} 1160 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1080 0 0 {name=MPVGS W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1050 0 1 {name=l85 lab=VG_PMID}
C {lab_pin.sym} 1080 1080 0 0 {name=l86 lab=VG_SEL_B}
C {lab_pin.sym} 1120 1110 0 1 {name=l87 lab=VG_SEL}
C {lab_pin.sym} 1120 1080 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MNVGS W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l89 lab=VG_SEL}
C {lab_pin.sym} 1080 1200 0 0 {name=l90 lab=VG_SEL_B}
C {lab_pin.sym} 1120 1230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 1200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MNVGI W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l93 lab=VG_SEL}
C {lab_pin.sym} 1080 1300 0 0 {name=l94 lab=ISO}
C {lab_pin.sym} 1120 1330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 1300 0 1 {name=l96 lab=VSS}
T {pulls the select down fast when ISO rises, so that VGND falls before WL} 1160 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 980 0 0 {name=MPVGD W=12 L=0.15 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 950 0 1 {name=l97 lab=VDDP}
C {lab_pin.sym} 1480 980 0 0 {name=l98 lab=VG_SEL}
C {lab_pin.sym} 1520 1010 0 1 {name=l99 lab=VG_DRV_B}
C {lab_pin.sym} 1520 980 0 1 {name=l100 lab=VDD}
T {fanout near 4 into the 70 um driver, wide for the VGND fall at slow PMOS} 1560 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MNVGD W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l101 lab=VG_DRV_B}
C {lab_pin.sym} 1480 1100 0 0 {name=l102 lab=VG_SEL}
C {lab_pin.sym} 1520 1130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1520 1100 0 1 {name=l104 lab=VSS}
T {VGND rises through this device and the driver PMOS} 1560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 980 0 0 {name=MPVGO W=30 L=0.15 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 0 1 {name=l105 lab=VDDP}
C {lab_pin.sym} 1880 980 0 0 {name=l106 lab=VG_DRV_B}
C {lab_pin.sym} 1920 1010 0 1 {name=l107 lab=VGND}
C {lab_pin.sym} 1920 980 0 1 {name=l108 lab=VDD}
T {16 write-0 cells draw about 0.8 mA, and the far VGND must stay within 150 mV of VDDP} 1960 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MNVGO W=40 L=0.15 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 1 {name=l109 lab=VGND}
C {lab_pin.sym} 1880 1100 0 0 {name=l110 lab=VG_DRV_B}
C {lab_pin.sym} 1920 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1920 1100 0 1 {name=l112 lab=VSS}
T {1 mA of all-zero read current must lift the far VGND by under 30 mV at ff_hot, wire included} 1960 1090 0 0 0.2 0.2 {}
T {isolation delay on VDD} 200 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1580 0 0 {name=MPISO W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 1550 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 180 1580 0 0 {name=l114 lab=ISO_B}
C {lab_pin.sym} 220 1610 0 1 {name=l115 lab=ISO_D}
C {lab_pin.sym} 220 1580 0 1 {name=l116 lab=VDD}
T {slow on purpose, so that the WL gate and clamp act after those of VGND when ISO rises} 260 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MNISO W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l117 lab=ISO_D}
C {lab_pin.sym} 180 1700 0 0 {name=l118 lab=ISO_B}
C {lab_pin.sym} 220 1730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 220 1700 0 1 {name=l120 lab=VSS}
T {long for sleep leakage} 260 1690 0 0 0.2 0.2 {}
T {clamps} 1100 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1580 0 0 {name=MCVG W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1550 0 1 {name=l121 lab=VGND}
C {lab_pin.sym} 1080 1580 0 0 {name=l122 lab=ISO}
C {lab_pin.sym} 1120 1610 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1120 1580 0 1 {name=l124 lab=VSS}
T {wide to hold VGND under 50 mV at wake, while the driver PMOS is partly on as VDDP ramps} 1160 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=MCWL W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1670 0 1 {name=l125 lab=WL}
C {lab_pin.sym} 1080 1700 0 0 {name=l126 lab=ISO_D}
C {lab_pin.sym} 1120 1730 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1120 1700 0 1 {name=l128 lab=VSS}
