v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=PWR_B}
C {ipin.sym} 40 80 0 0 {name=p2 lab=ISO_IN}
C {iopin.sym} 40 120 0 0 {name=p3 lab=VDDP}
C {opin.sym} 40 160 0 0 {name=p4 lab=ISO}
C {opin.sym} 40 200 0 0 {name=p5 lab=ISO_B}
C {iopin.sym} 40 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 280 0 0 {name=p7 lab=VSS}
T {header gate driver} 200 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MPGATE1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 780 0 0 {name=l2 lab=PWR_B}
C {lab_pin.sym} 220 810 0 1 {name=l3 lab=HEADER_GB}
C {lab_pin.sym} 220 780 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 780 0 0 {name=MNGATE1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l5 lab=HEADER_GB}
C {lab_pin.sym} 480 780 0 0 {name=l6 lab=PWR_B}
C {lab_pin.sym} 520 810 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 780 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MPGATE2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 780 0 0 {name=l10 lab=HEADER_GB}
C {lab_pin.sym} 820 810 0 1 {name=l11 lab=HEADER_G}
C {lab_pin.sym} 820 780 0 1 {name=l12 lab=VDD}
T {drives about 0.5 pF of header gate} 860 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 780 0 0 {name=MNGATE2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l13 lab=HEADER_G}
C {lab_pin.sym} 1080 780 0 0 {name=l14 lab=HEADER_GB}
C {lab_pin.sym} 1120 810 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1120 780 0 1 {name=l16 lab=VSS}
T {header} 200 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1080 0 0 {name=MHEAD W=400 L=0.15 nf=80 mult=1 ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 1080 0 0 {name=l18 lab=HEADER_G}
C {lab_pin.sym} 220 1110 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 220 1080 0 1 {name=l20 lab=VDD}
T {hvt for sleep leakage; 400 um keeps current peaks near 50 mV at ss_hot and refills VDDP in a cycle} 260 1070 0 0 0.2 0.2 {}
T {VDDP decoupling} 200 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1380 0 0 {name=MDECAP0 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 180 1380 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 220 1410 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 1380 0 1 {name=l24 lab=VSS}
T {thin-oxide gate, 25 um2 each} 260 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1380 0 0 {name=MDECAP1 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1350 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 480 1380 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 520 1410 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 1380 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1380 0 0 {name=MDECAP2 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1350 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 780 1380 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 820 1410 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 1380 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1380 0 0 {name=MDECAP3 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1350 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1080 1380 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 1120 1410 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 1380 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1380 0 0 {name=MDECAP4 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1380 1380 0 0 {name=l38 lab=VDDP}
C {lab_pin.sym} 1420 1410 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 1380 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1380 0 0 {name=MDECAP5 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1350 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1680 1380 0 0 {name=l42 lab=VDDP}
C {lab_pin.sym} 1720 1410 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1720 1380 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1380 0 0 {name=MDECAP6 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1350 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1980 1380 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 2020 1410 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 1380 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1380 0 0 {name=MDECAP7 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1350 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2280 1380 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} 2320 1410 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2320 1380 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1380 0 0 {name=MDECAP8 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1350 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2580 1380 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 2620 1410 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2620 1380 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1530 0 0 {name=MDECAP9 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1500 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 180 1530 0 0 {name=l58 lab=VDDP}
C {lab_pin.sym} 220 1560 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 1530 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1530 0 0 {name=MDECAP10 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1500 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 480 1530 0 0 {name=l62 lab=VDDP}
C {lab_pin.sym} 520 1560 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 520 1530 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1530 0 0 {name=MDECAP11 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1500 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 780 1530 0 0 {name=l66 lab=VDDP}
C {lab_pin.sym} 820 1560 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 1530 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1530 0 0 {name=MDECAP12 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1500 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1080 1530 0 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 1120 1560 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1120 1530 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1530 0 0 {name=MDECAP13 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1500 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1380 1530 0 0 {name=l74 lab=VDDP}
C {lab_pin.sym} 1420 1560 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 1530 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1530 0 0 {name=MDECAP14 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1500 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1680 1530 0 0 {name=l78 lab=VDDP}
C {lab_pin.sym} 1720 1560 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1720 1530 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1530 0 0 {name=MDECAP15 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1500 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1980 1530 0 0 {name=l82 lab=VDDP}
C {lab_pin.sym} 2020 1560 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 1530 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1530 0 0 {name=MDECAP16 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1500 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2280 1530 0 0 {name=l86 lab=VDDP}
C {lab_pin.sym} 2320 1560 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2320 1530 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1530 0 0 {name=MDECAP17 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1500 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2580 1530 0 0 {name=l90 lab=VDDP}
C {lab_pin.sym} 2620 1560 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2620 1530 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1680 0 0 {name=MDECAP18 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 180 1680 0 0 {name=l94 lab=VDDP}
C {lab_pin.sym} 220 1710 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 220 1680 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1680 0 0 {name=MDECAP19 W=5 L=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1650 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 480 1680 0 0 {name=l98 lab=VDDP}
C {lab_pin.sym} 520 1710 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 520 1680 0 1 {name=l100 lab=VSS}
T {isolation buffers} 200 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1980 0 0 {name=MPISOB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 180 1980 0 0 {name=l102 lab=ISO_IN}
C {lab_pin.sym} 220 2010 0 1 {name=l103 lab=ISO_B}
C {lab_pin.sym} 220 1980 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1980 0 0 {name=MNISOB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1950 0 1 {name=l105 lab=ISO_B}
C {lab_pin.sym} 480 1980 0 0 {name=l106 lab=ISO_IN}
C {lab_pin.sym} 520 2010 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 520 1980 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1980 0 0 {name=MPISO W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1950 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 780 1980 0 0 {name=l110 lab=ISO_B}
C {lab_pin.sym} 820 2010 0 1 {name=l111 lab=ISO}
C {lab_pin.sym} 820 1980 0 1 {name=l112 lab=VDD}
T {drives every clamp and output gate of the macro} 860 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1980 0 0 {name=MNISO W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1950 0 1 {name=l113 lab=ISO}
C {lab_pin.sym} 1080 1980 0 0 {name=l114 lab=ISO_B}
C {lab_pin.sym} 1120 2010 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1120 1980 0 1 {name=l116 lab=VSS}
