v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=A0}
C {ipin.sym} 40 80 0 0 {name=p2 lab=A0B}
C {ipin.sym} 40 120 0 0 {name=p3 lab=A1}
C {ipin.sym} 40 160 0 0 {name=p4 lab=A1B}
C {opin.sym} 40 200 0 0 {name=p5 lab=P0}
C {opin.sym} 40 240 0 0 {name=p6 lab=P1}
C {opin.sym} 40 280 0 0 {name=p7 lab=P2}
C {opin.sym} 40 320 0 0 {name=p8 lab=P3}
C {iopin.sym} 40 360 0 0 {name=p9 lab=VDDP}
C {iopin.sym} 40 400 0 0 {name=p10 lab=VDD}
C {iopin.sym} 40 440 0 0 {name=p11 lab=VSS}
T {line 0} 200 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MP0A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} 180 380 0 0 {name=l2 lab=A0B}
C {lab_pin.sym} 220 410 0 1 {name=l3 lab=P0_B}
C {lab_pin.sym} 220 380 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=MP0B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 480 380 0 0 {name=l6 lab=A1B}
C {lab_pin.sym} 520 410 0 1 {name=l7 lab=P0_B}
C {lab_pin.sym} 520 380 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN0A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l9 lab=P0_B}
C {lab_pin.sym} 180 500 0 0 {name=l10 lab=A0B}
C {lab_pin.sym} 220 530 0 1 {name=l11 lab=P0_MID}
C {lab_pin.sym} 220 500 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN0B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l13 lab=P0_MID}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=A1B}
C {lab_pin.sym} 220 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MP0O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 180 720 0 0 {name=l18 lab=P0_B}
C {lab_pin.sym} 220 750 0 1 {name=l19 lab=P0}
C {lab_pin.sym} 220 720 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MN0O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l21 lab=P0}
C {lab_pin.sym} 180 820 0 0 {name=l22 lab=P0_B}
C {lab_pin.sym} 220 850 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 820 0 1 {name=l24 lab=VSS}
T {line 1} 900 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 380 0 0 {name=MP1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 350 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 880 380 0 0 {name=l26 lab=A0}
C {lab_pin.sym} 920 410 0 1 {name=l27 lab=P1_B}
C {lab_pin.sym} 920 380 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 380 0 0 {name=MP1B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 1180 380 0 0 {name=l30 lab=A1B}
C {lab_pin.sym} 1220 410 0 1 {name=l31 lab=P1_B}
C {lab_pin.sym} 1220 380 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l33 lab=P1_B}
C {lab_pin.sym} 880 500 0 0 {name=l34 lab=A0}
C {lab_pin.sym} 920 530 0 1 {name=l35 lab=P1_MID}
C {lab_pin.sym} 920 500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN1B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l37 lab=P1_MID}
C {lab_pin.sym} 880 600 0 0 {name=l38 lab=A1B}
C {lab_pin.sym} 920 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=MP1O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 880 720 0 0 {name=l42 lab=P1_B}
C {lab_pin.sym} 920 750 0 1 {name=l43 lab=P1}
C {lab_pin.sym} 920 720 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=MN1O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 790 0 1 {name=l45 lab=P1}
C {lab_pin.sym} 880 820 0 0 {name=l46 lab=P1_B}
C {lab_pin.sym} 920 850 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 820 0 1 {name=l48 lab=VSS}
T {line 2} 1600 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 380 0 0 {name=MP2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 350 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 1580 380 0 0 {name=l50 lab=A0B}
C {lab_pin.sym} 1620 410 0 1 {name=l51 lab=P2_B}
C {lab_pin.sym} 1620 380 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 380 0 0 {name=MP2B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 350 0 1 {name=l53 lab=VDDP}
C {lab_pin.sym} 1880 380 0 0 {name=l54 lab=A1}
C {lab_pin.sym} 1920 410 0 1 {name=l55 lab=P2_B}
C {lab_pin.sym} 1920 380 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MN2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l57 lab=P2_B}
C {lab_pin.sym} 1580 500 0 0 {name=l58 lab=A0B}
C {lab_pin.sym} 1620 530 0 1 {name=l59 lab=P2_MID}
C {lab_pin.sym} 1620 500 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN2B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l61 lab=P2_MID}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=A1}
C {lab_pin.sym} 1620 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MP2O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l65 lab=VDDP}
C {lab_pin.sym} 1580 720 0 0 {name=l66 lab=P2_B}
C {lab_pin.sym} 1620 750 0 1 {name=l67 lab=P2}
C {lab_pin.sym} 1620 720 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=MN2O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 790 0 1 {name=l69 lab=P2}
C {lab_pin.sym} 1580 820 0 0 {name=l70 lab=P2_B}
C {lab_pin.sym} 1620 850 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 820 0 1 {name=l72 lab=VSS}
T {line 3} 2300 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 380 0 0 {name=MP3A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 350 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 2280 380 0 0 {name=l74 lab=A0}
C {lab_pin.sym} 2320 410 0 1 {name=l75 lab=P3_B}
C {lab_pin.sym} 2320 380 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 380 0 0 {name=MP3B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 350 0 1 {name=l77 lab=VDDP}
C {lab_pin.sym} 2580 380 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 2620 410 0 1 {name=l79 lab=P3_B}
C {lab_pin.sym} 2620 380 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MN3A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l81 lab=P3_B}
C {lab_pin.sym} 2280 500 0 0 {name=l82 lab=A0}
C {lab_pin.sym} 2320 530 0 1 {name=l83 lab=P3_MID}
C {lab_pin.sym} 2320 500 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MN3B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l85 lab=P3_MID}
C {lab_pin.sym} 2280 600 0 0 {name=l86 lab=A1}
C {lab_pin.sym} 2320 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2320 600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 720 0 0 {name=MP3O W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 690 0 1 {name=l89 lab=VDDP}
C {lab_pin.sym} 2280 720 0 0 {name=l90 lab=P3_B}
C {lab_pin.sym} 2320 750 0 1 {name=l91 lab=P3}
C {lab_pin.sym} 2320 720 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 820 0 0 {name=MN3O W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 790 0 1 {name=l93 lab=P3}
C {lab_pin.sym} 2280 820 0 0 {name=l94 lab=P3_B}
C {lab_pin.sym} 2320 850 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2320 820 0 1 {name=l96 lab=VSS}
